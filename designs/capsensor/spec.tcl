set spec {
    block capsensor
    kit sky130A
    supply {min 1.0 max 1.2}
    corners {tt ss ff}
    temperatures {27}
    devices {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt}
    cells {
        capsensor_comparator {
            roles {
                pair {device pfet_01v8_lvt l 2}
                mirror {device nfet_01v8_lvt l 4}
            }
        }
    }
}
