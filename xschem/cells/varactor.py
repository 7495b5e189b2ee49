from draw import cmim, pmos, rppd, wire_load

PORTS = ["vss:io", "vtune:in", "antp:io", "antn:io"]

DEVICES = []
for side, pin in (("p", "antp"), ("n", "antn")):
    gate = f"gate_{side}"
    DEVICES += [
        cmim(f"Cc{side}", gate, pin, "42u", "42u",
             note="2.6 pF, gate swings 0.6 of the pin, keeps gate to vtune under 1.65 V at ff_hot"),
        pmos(f"Mv{side}", "vtune", gate, "vtune", "vtune", "180u", "0.8u", ng=36,
             note="1.8 pF inverted, 0.4 pF depleted, 5 um fingers"),
        rppd(f"Rb{side}", gate, "vss", "vss", "0.5u", "290u",
             note="150 kOhm gate bias to vss, 1.5 uS at the tank"),
        wire_load(f"Cw{side}", pin, "vss", "10f", note="tank pin route"),
    ]
DEVICES.append(wire_load("Cwt", "vtune", "vss", "10f", note="vtune route"))
