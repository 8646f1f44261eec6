set spec {
    block nativeblock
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
    }
}
