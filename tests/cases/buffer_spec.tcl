# The capsensor_buffer cell of designs/capsensor/spec.tcl as sized for build/capsensor/sizes.tcl, with
# the tolerances that lakesizer buffer reads
set spec {
    block capsensor
    kit sky130A
    supply {min 1.0 max 1.2}
    corners {tt ss ff}
    temperatures {27}
    devices {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt}
    cells {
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

dict set spec tolerances id   {ratio 1.25}
dict set spec tolerances vgs  {abs 0.03}
dict set spec tolerances vth  {abs 0.03}
dict set spec tolerances vov  {abs 0.03}
dict set spec tolerances node {abs 0.05}
