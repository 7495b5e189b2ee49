from draw import nmos, pmos, wire_load

PORTS = ["vdd:io", "vss:io", "data:in", "en:out", "enb:out", "swb:out", "kick:out", "hold:out"]

L = "0.13u"


def inverter(name, inp, out, wn, wp, ngn=1, ngp=1, note=""):
    return [
        pmos(f"MP{name}", out, inp, "vdd", "vdd", wp, L, ngp, note),
        nmos(f"MN{name}", out, inp, "vss", "vss", wn, L, ngn),
    ]


def inverter_nstack(name, inp, out, wn, wp, ngn=1, ngp=1, note=""):
    # output high in standby, so its off pull-down is stacked
    mid = f"{out}_n"
    return [
        pmos(f"MP{name}", out, inp, "vdd", "vdd", wp, L, ngp, note),
        nmos(f"MN{name}1", out, inp, mid, "vss", wn, L, ngn),
        nmos(f"MN{name}2", mid, inp, "vss", "vss", wn, L, ngn),
    ]


def inverter_pstack(name, inp, out, wn, wp, ngn=1, ngp=1, note=""):
    # output low in standby, so its off pull-up is stacked
    mid = f"{out}_p"
    return [
        pmos(f"MP{name}1", mid, inp, "vdd", "vdd", wp, L, ngp, note),
        pmos(f"MP{name}2", out, inp, mid, "vdd", wp, L, ngp),
        nmos(f"MN{name}", out, inp, "vss", "vss", wn, L, ngn),
    ]


DEVICES = [
    *inverter("1", "data", "data_b", "3u", "6u", 1, 2, note="first stage, about 15 fF on data"),
    *inverter("2", "data_b", "data_d", "6u", "12u", 2, 4, note="swb predriver, keeps swb ahead of kick"),
    *inverter_nstack("SWB", "data_d", "swb", "12u", "14u", 4, 4, note="150 fF switch gate, 150 ps at ss_cold"),
    *inverter_pstack("HOLD", "data_b", "hold", "3u", "10u", 1, 4, note="clamp gate and kick stage, switches ahead of kick"),
    *inverter_nstack("KICK", "hold", "kick", "5u", "1u", 2, 1, note="stacked pull-down fires the boost, weak pull-up limits the gate overshoot"),
    *inverter_nstack("ENB", "hold", "enb", "4u", "5u", 2, 2, note="20 fF mirror switch gate"),
    *inverter_pstack("EN", "enb", "en", "3u", "8u", 1, 4, note="20 fF mirror switch gate, follows enb"),
    wire_load("CW1", "swb", "vss", "20f", note="route to the tank switch"),
    wire_load("CW2", "kick", "vss", "10f", note="route to the boost"),
    wire_load("CW3", "hold", "vss", "10f", note="route to the boost"),
    wire_load("CW4", "en", "vss", "10f", note="route to the tail mirror"),
    wire_load("CW5", "enb", "vss", "10f", note="route to the tail mirror"),
]
