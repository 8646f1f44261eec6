testinverter {
    ports {VDD VSS A Y}
    devices {
        MN1  {model nfet_01v8_lvt w 1 l 0.5 units 1 d Y g A s VSS b VSS role driver_n}
        MP1  {model pfet_01v8_lvt w 2 l 0.5 units 1 d Y g A s VDD b VDD role driver_p}
    }
    capacitors {
        CC   {model cap_mim_m3_1 w 9.85 l 9.85 top A bottom Y}
    }
}
testmirror {
    ports {VDD VSS IN OUT}
    devices {
        MN1  {model nfet_01v8_lvt w 2 l 4 units 2 d IN g IN s VSS b VSS role mirror}
        MN2  {model nfet_01v8_lvt w 2 l 4 units 2 d OUT g IN s VSS b VSS role mirror}
        MF1  {model nfet_03v3_nvt w 1 l 0.5 units 1 d VDD g OUT s IN b VSS role follower}
    }
}
