from draw import cmim, pmos, rppd, wire_load

PORTS = ["vdd:io", "vss:io", "kick:in", "hold:in", "antp:io"]

DEVICES = [
    pmos("MBOOST", "antp", "gate", "vdd", "vdd", "36u", "0.13u", 8, note="2 mA or more at ss_cold, off leakage under 0.2 uA at ff_hot"),
    cmim("CKICK", "gate", "kick", "18u", "18u", note="0.49 pF, about 0.9 of the kick step reaches the gate"),
    rppd("RGATE", "gate", "vdd", "vss", "0.5u", "74u", note="38 kOhm, gate time constant 20 to 25 ns"),
    pmos("MCLAMP", "gate", "hold", "vdd", "vdd", "4u", "0.13u", 2, note="holds the gate near vdd while kick rises"),
    wire_load("CW1", "antp", "vss", "5f", note="route to the tank"),
    wire_load("CW2", "gate", "vss", "3f", note="gate route"),
]
