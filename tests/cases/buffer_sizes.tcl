capsensor_buffer {
    ports {VDD VSS RAMP_IN RAMP IBIAS}
    devices {
        MNT  {model nfet_01v8_lvt w 9.6 l 1 units 1 d TAIL g IBIAS s VSS b VSS role tail}
        MN1  {model nfet_03v3_nvt w 2.94 l 0.9 units 1 d FA g RAMP s TAIL b VSS role pair}
        MN2  {model nfet_03v3_nvt w 2.94 l 0.9 units 1 d FB g RAMP_IN s TAIL b VSS role pair}
        MP1  {model pfet_01v8_lvt w 4.12 l 2 units 2 d FA g VBP s VDD b VDD role source_p}
        MP2  {model pfet_01v8_lvt w 4.12 l 2 units 2 d FB g VBP s VDD b VDD role source_p}
        MP3  {model pfet_01v8_lvt w 3.41 l 0.5 units 1 d CA g VBC s FA b VDD role cascode_p}
        MP4  {model pfet_01v8_lvt w 3.41 l 0.5 units 1 d CB g VBC s FB b VDD role cascode_p}
        MN3  {model nfet_01v8_lvt w 1.88 l 4 units 1 d CA g CA s VSS b VSS role mirror_n}
        MN4  {model nfet_01v8_lvt w 1.88 l 4 units 1 d CB g CA s VSS b VSS role mirror_n}
        MN5  {model nfet_01v8_lvt w 1.46 l 1 units 1 d RAMP g CB s VSS b VSS role driver}
        MP5  {model pfet_01v8_lvt w 4.12 l 2 units 3 d RAMP g VBP s VDD b VDD role source_p}
        MP6  {model pfet_01v8_lvt w 4.12 l 2 units 1 d VBP g VBP s VDD b VDD role source_p}
        MN6  {model nfet_01v8_lvt w 7.2 l 1 units 1 d VBP g IBIAS s VSS b VSS role bias_sink}
        MP7  {model pfet_01v8_lvt w 1.41 l 4 units 1 d VBC g VBC s VDD b VDD role cascode_bias}
        MN7  {model nfet_01v8_lvt w 7.2 l 1 units 1 d VBC g IBIAS s VSS b VSS role bias_sink}
    }
    capacitors {
        CC   {model cap_mim_m3_1 w 9.85 l 9.85 top FB bottom RAMP}
    }
}
