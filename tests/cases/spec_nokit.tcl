set spec {
    block testblock
    kit nokit
    supply {min 1.0 max 1.2}
    corners {tt ss ff}
    temperatures {27}
    devices {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt}
    cells {
        testcell {
            roles {
                pair {device pfet_01v8_lvt l 0.35}
                load {device nfet_01v8_lvt l 1}
                follower {device nfet_03v3_nvt l 0.5}
            }
        }
    }
}
