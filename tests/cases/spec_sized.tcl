set spec {
    block testblock
    kit sky130A
    supply {min 1.0 max 1.2}
    corners {tt ss ff}
    temperatures {27}
    devices {nfet_01v8_lvt pfet_01v8_lvt}
    cells {
        testmirror {
            ports {VDD VSS IBIAS OUT}
            ibias 1
            budget {net VDD current 5}
            roles {
                source {device pfet_01v8_lvt l 2 gm_id 10 ratio 1 units {MP1 1}}
                mirror {device nfet_01v8_lvt l 4 gm_id 10 current 1 units {MN1 1 MN2 1}}
            }
            nets {
                MP1 {d OUT g IBIAS s VDD b VDD}
                MN1 {d IBIAS g IBIAS s VSS b VSS}
                MN2 {d OUT g IBIAS s VSS b VSS}
            }
        }
    }
}
