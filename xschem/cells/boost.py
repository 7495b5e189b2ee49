from draw import cmim, pmos, rppd, wire_load

PORTS = ["vdd:io", "vss:io", "kick:in", "hold:in", "antp:io"]

DEVICES = [
    pmos("MBOOST", "antp", "gate", "vdd", "vdd", "30u", "0.13u", 8, note="2 mA or more at ss_cold; wider only adds tt power"),
    cmim("CKICK", "gate", "kick", "22u", "22u", note="0.73 pF, lasts at ss_cold with bcs passives, first edge after idle on band 15"),
    rppd("RGATE", "gate", "vdd", "vss", "0.5u", "74u", note="38 kOhm, about 28 ns with the kick cap"),
    pmos("MCLAMP", "gate", "hold", "vdd", "vdd", "4u", "0.13u", 2, note="holds the gate near vdd while kick rises"),
    wire_load("CW1", "antp", "vss", "5f", note="route to the tank"),
    wire_load("CW2", "gate", "vss", "3f", note="gate route"),
]
