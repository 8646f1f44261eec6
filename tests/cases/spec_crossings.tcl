set spec {
    block testblock
    kit sky130A
    supply {min 1.0 max 1.2}
    corners {
        tt
        {process ff res low cap low}
        {process ss res high cap high}
    }
    temperatures {-40 27 85}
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
