set spec {
    block capsensor
    kit sky130A
    supply {min 1.0 max 1.2}
    corners {tt ss ff}
    temperatures {27}
    devices {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt}
    cells {
        capsensor_comparator {
            ports {VDD VSS INP INN IBIAS OUT}
            ibias 1
            budget {net VDD current 5}
            roles {
                bias_n     {device nfet_01v8_lvt l 1 gm_id 24.7 ratio 0.5 vds 0.3 units {MNB1 2}}
                tail       {device nfet_01v8_lvt l 1 gm_id 24.7 ratio 0.5 vds 0.3 units {MNT 6}}
                pair       {device nfet_03v3_nvt l 0.9 gm_id 27.44 ratio 0.375 vds 0.5 vsb 0.15 units {MN1 4 MN2 4}}
                load       {device pfet_01v8_lvt l 4 gm_id 16 ratio 0.1875 vds 0.5 units {MP1 8 MP2 8}}
                stage2_p   {device pfet_01v8_lvt l 1 gm_id 16 ratio 0.5 vds 0.5 units {MP3 1}}
                stage2_n   {device nfet_01v8_lvt l 1 gm_id 24.7 ratio 0.5 vds 0.3 units {MN3 1}}
                inverter_n {device nfet_01v8_lvt l 0.5 w 1 units {MN4 1}}
                inverter_p {device pfet_01v8_lvt l 0.5 w 2 units {MP4 1}}
            }
            nets {
                MNB1 {d IBIAS g IBIAS s VSS b VSS}
                MNT  {d TAIL g IBIAS s VSS b VSS}
                MN1  {d A g INP s TAIL b VSS}
                MN2  {d X g INN s TAIL b VSS}
                MP1  {d A g A s VDD b VDD}
                MP2  {d X g A s VDD b VDD}
                MP3  {d Y g X s VDD b VDD}
                MN3  {d Y g IBIAS s VSS b VSS}
                MN4  {d OUT g Y s VSS b VSS}
                MP4  {d OUT g Y s VDD b VDD}
            }
        }
        capsensor_buffer {
            ports {VDD VSS RAMP_IN RAMP IBIAS}
            ibias 1
            budget {net VDD current 6}
            roles {
                tail         {device nfet_01v8_lvt l 1 gm_id 24.7 ratio 0.6 vds 0.3 units {MNT 1}}
                pair         {device nfet_03v3_nvt l 0.9 gm_id 24.5 ratio 0.3 vds 0.35 vsb 0.55 units {MN1 1 MN2 1}}
                source_p     {device pfet_01v8_lvt l 2 gm_id 14 ratio 0.45 vds 0.2 units {MP1 2 MP2 2 MP5 3 MP6 1}}
                cascode_p    {device pfet_01v8_lvt l 0.5 gm_id 16.3 ratio 0.6 vds 0.3 vsb 0.2 units {MP3 1 MP4 1}}
                mirror_n     {device nfet_01v8_lvt l 4 gm_id 15.8 ratio 0.6 vds 0.5 units {MN3 1 MN4 1}}
                driver       {device nfet_01v8_lvt l 1 gm_id 17.3 ratio 1.45 vds 0.55 units {MN5 1}}
                bias_sink    {device nfet_01v8_lvt l 1 gm_id 24.7 ratio 0.45 vds 0.3 units {MN6 1 MN7 1}}
                cascode_bias {device pfet_01v8_lvt l 4 gm_id 8 ratio 0.45 vds 0.7 units {MP7 1}}
            }
            nets {
                MNT {d TAIL g IBIAS s VSS b VSS}
                MN1 {d FA g RAMP s TAIL b VSS}
                MN2 {d FB g RAMP_IN s TAIL b VSS}
                MP1 {d FA g VBP s VDD b VDD}
                MP2 {d FB g VBP s VDD b VDD}
                MP3 {d CA g VBC s FA b VDD}
                MP4 {d CB g VBC s FB b VDD}
                MN3 {d CA g CA s VSS b VSS}
                MN4 {d CB g CA s VSS b VSS}
                MN5 {d RAMP g CB s VSS b VSS}
                MP5 {d RAMP g VBP s VDD b VDD}
                MP6 {d VBP g VBP s VDD b VDD}
                MN6 {d VBP g IBIAS s VSS b VSS}
                MP7 {d VBC g VBC s VDD b VDD}
                MN7 {d VBC g IBIAS s VSS b VSS}
            }
            capacitors {
                CC {value 200e-15 top FB bottom RAMP}
            }
        }
    }
}

# DIVIDER
dict set spec divider c1 500e-15            ;# F, the DUT as drawn
dict set spec divider tper 100e-6           ;# s
dict set spec divider vramp vdd             ;# V, or vdd for a sawtooth from 0 V to the supply
dict set spec divider base_pulse 50e-6      ;# s
dict set spec divider sensitivity 5e7       ;# s/F (50 ns/fF)
dict set spec divider step {5e-15 2e-15}    ;# F

# PREDICTION TOLERANCES
# ratio R passes a measurement within a factor R of the prediction, either
# way and with the same sign; abs A passes a difference of at most A in the
# figure's unit
dict set spec tolerances id           {ratio 1.25}  ;# uA
dict set spec tolerances vgs          {abs 0.03}    ;# V
dict set spec tolerances vds          {abs 0.05}    ;# V
dict set spec tolerances vth          {abs 0.03}    ;# V
dict set spec tolerances vov          {abs 0.03}    ;# V
dict set spec tolerances node         {abs 0.05}    ;# V
dict set spec tolerances offset_sigma {ratio 1.3}   ;# mV
dict set spec tolerances pair_share   {abs 0.1}
dict set spec tolerances delay        {ratio 2}     ;# ns
dict set spec tolerances current      {ratio 1.15}  ;# uA
dict set spec tolerances sense_charge {ratio 1.6}   ;# fF
