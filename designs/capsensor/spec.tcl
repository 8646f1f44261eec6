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
                bias_n       {device nfet_01v8_lvt l 20 gm_id 16 ratio 0.3333 vds 0.2 units {MNB1 3 MNB2 1}}
                cascode_bias {device nfet_03v3_nvt l 0.6 gm_id 12 ratio 1 vds 0.1 vsb 0.55 units {MNCB 1}}
                bias_p       {device pfet_01v8_lvt l 2 gm_id 16 ratio 0.3333 vds 0.5 units {MPB1 1}}
                tail         {device pfet_01v8_lvt l 2 gm_id 16 ratio 0.3333 vds 0.3 units {MPT 4}}
                pair         {device pfet_01v8_lvt l 2 gm_id 17 ratio 0.1667 vds 0.3 units {MP1 4 MP2 4}}
                sink         {device nfet_01v8_lvt l 20 gm_id 16 ratio 0.3333 vds 0.2 units {MN1 5 MN2 5}}
                cascode      {device nfet_01v8_lvt l 0.5 gm_id 24.5 ratio 1 vds 0.3 vsb 0.15 units {MC1 1 MC2 1}}
                load         {device pfet_01v8_lvt l 20 gm_id 10 ratio 0.25 vds 0.5 units {ML1 4 ML2 4}}
                stage2_n     {device nfet_01v8_lvt l 4 gm_id 16 ratio 0.3333 vds 0.5 units {MN3 1}}
                stage2_p     {device pfet_01v8_lvt l 2 gm_id 16 ratio 0.3333 vds 0.5 units {MP3 1}}
                inverter_n   {device nfet_01v8_lvt l 0.5 w 1 units {MN4 1}}
                inverter_p   {device pfet_01v8_lvt l 0.5 w 2 units {MP4 1}}
            }
            nets {
                MNCB {d IBIAS g IBIAS s NB b VSS}
                MNB1 {d NB g NB s VSS b VSS}
                MNB2 {d BP g NB s VSS b VSS}
                MPB1 {d BP g BP s VDD b VDD}
                MPT  {d TAIL g BP s VDD b VDD}
                MP1  {d A g INP s TAIL b TAIL}
                MP2  {d B g INN s TAIL b TAIL}
                MN1  {d A g NB s VSS b VSS}
                MN2  {d B g NB s VSS b VSS}
                MC1  {d FOLD g IBIAS s A b VSS}
                MC2  {d X g IBIAS s B b VSS}
                ML1  {d FOLD g FOLD s VDD b VDD}
                ML2  {d X g FOLD s VDD b VDD}
                MN3  {d Y g X s VSS b VSS}
                MP3  {d Y g BP s VDD b VDD}
                MN4  {d OUT g Y s VSS b VSS}
                MP4  {d OUT g Y s VDD b VDD}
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
