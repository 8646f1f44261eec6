capsensor_comparator {
    ports {VDD VSS INP INN IBIAS OUT}
    devices {
        MNCB {model nfet_03v3_nvt w 0.5 l 0.58 units 1 d IBIAS g IBIAS s NB b VSS role cascode_bias}
        MNB1 {model nfet_01v8_lvt w 2 l 4 units 3 d NB g NB s VSS b VSS role bias_n}
        MNB2 {model nfet_01v8_lvt w 2 l 4 units 1 d BP g NB s VSS b VSS role bias_n}
        MPB1 {model pfet_01v8_lvt w 4 l 2 units 1 d BP g BP s VDD b VDD role bias_p}
        MPT  {model pfet_01v8_lvt w 4 l 2 units 4 d TAIL g BP s VDD b VDD role tail}
        MP1  {model pfet_01v8_lvt w 8 l 2 units 4 d A g INP s TAIL b TAIL role pair}
        MP2  {model pfet_01v8_lvt w 8 l 2 units 4 d B g INN s TAIL b TAIL role pair}
        MN1  {model nfet_01v8_lvt w 2 l 4 units 5 d A g NB s VSS b VSS role sink}
        MN2  {model nfet_01v8_lvt w 2 l 4 units 5 d B g NB s VSS b VSS role sink}
        MC1  {model nfet_01v8_lvt w 8 l 1 units 1 d FOLD g IBIAS s A b VSS role cascode}
        MC2  {model nfet_01v8_lvt w 8 l 1 units 1 d X g IBIAS s B b VSS role cascode}
        ML1  {model pfet_01v8_lvt w 2 l 2 units 4 d FOLD g FOLD s VDD b VDD role load}
        ML2  {model pfet_01v8_lvt w 2 l 2 units 4 d X g FOLD s VDD b VDD role load}
        MN3  {model nfet_01v8_lvt w 1 l 4 units 1 d Y g X s VSS b VSS role stage2_n}
        MP3  {model pfet_01v8_lvt w 4 l 2 units 1 d Y g BP s VDD b VDD role stage2_p}
        MN4  {model nfet_01v8_lvt w 1 l 1 units 1 d OUT g Y s VSS b VSS role inverter_n}
        MP4  {model pfet_01v8_lvt w 2 l 2 units 1 d OUT g Y s VDD b VDD role inverter_p}
    }
}
