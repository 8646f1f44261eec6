capsensor_comparator {
    ports {VDD VSS INP INN IBIAS OUT}
    devices {
        MNB1 {model nfet_01v8_lvt w 8 l 1 units 2 d IBIAS g IBIAS s VSS b VSS role bias_n}
        MNT  {model nfet_01v8_lvt w 8 l 1 units 6 d TAIL g IBIAS s VSS b VSS role tail}
        MN1  {model nfet_03v3_nvt w 9.02 l 0.9 units 4 d A g INP s TAIL b VSS role pair}
        MN2  {model nfet_03v3_nvt w 9.02 l 0.9 units 4 d X g INN s TAIL b VSS role pair}
        MP1  {model pfet_01v8_lvt w 7.75 l 4 units 8 d A g A s VDD b VDD role load}
        MP2  {model pfet_01v8_lvt w 7.75 l 4 units 8 d X g A s VDD b VDD role load}
        MP3  {model pfet_01v8_lvt w 5.33 l 1 units 1 d Y g X s VDD b VDD role stage2_p}
        MN3  {model nfet_01v8_lvt w 8 l 1 units 1 d Y g IBIAS s VSS b VSS role stage2_n}
        MN4  {model nfet_01v8_lvt w 1 l 0.5 units 1 d OUT g Y s VSS b VSS role inverter_n}
        MP4  {model pfet_01v8_lvt w 2 l 0.5 units 1 d OUT g Y s VDD b VDD role inverter_p}
    }
}
