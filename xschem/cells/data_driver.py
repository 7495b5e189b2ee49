from draw import nmos, pmos, wire_load

PORTS = ["vdd:io", "vss:io", "data:in", "en:out", "enb:out", "swb:out", "kick:out", "hold:out"]

L = "0.13u"


def inverter(name, inp, out, wn, wp, ngn=1, ngp=1, note="", note_n=""):
    return [
        pmos(f"MP{name}", out, inp, "vdd", "vdd", wp, L, ngp, note),
        nmos(f"MN{name}", out, inp, "vss", "vss", wn, L, ngn, note_n),
    ]


def inverter_nstack(name, inp, out, wn, wp, ngn=1, ngp=1, note="", note_n=""):
    # output high in standby, so its off pull-down is stacked
    mid = f"{out}_n"
    return [
        pmos(f"MP{name}", out, inp, "vdd", "vdd", wp, L, ngp, note),
        nmos(f"MN{name}1", out, inp, mid, "vss", wn, L, ngn, note_n),
        nmos(f"MN{name}2", mid, inp, "vss", "vss", wn, L, ngn, "second of the stack, same size"),
    ]


def inverter_pstack(name, inp, out, wn, wp, ngn=1, ngp=1, note="", note_n=""):
    # output low in standby, so its off pull-up is stacked
    mid = f"{out}_p"
    return [
        pmos(f"MP{name}1", mid, inp, "vdd", "vdd", wp, L, ngp, note),
        pmos(f"MP{name}2", out, inp, mid, "vdd", wp, L, ngp, "second of the stack, same size"),
        nmos(f"MN{name}", out, inp, "vss", "vss", wn, L, ngn, note_n),
    ]


DEVICES = [
    *inverter("1", "data", "data_b", "3u", "6u", 1, 2, note="first stage, about 15 fF on data",
                note_n="half the pull-up, equal edges"),
    *inverter("2", "data_b", "data_d", "6u", "12u", 2, 4, note="swb predriver, keeps swb ahead of kick",
                note_n="half the pull-up, equal edges"),
    *inverter_nstack("SWB", "data_d", "swb", "12u", "14u", 4, 4, note="150 fF switch gate, 150 ps at ss_cold",
                       note_n="stacked because swb is high in standby"),
    *inverter_pstack("HOLD", "data_b", "hold", "3u", "10u", 1, 4, note="clamp gate and kick stage, switches ahead of kick",
                       note_n="hold falls first on a falling data edge"),
    *inverter_nstack("KICK", "hold", "kick", "5u", "1u", 2, 1, note="weak pull-up, slow kick rise limits the boost gate overshoot",
                       note_n="stacked pull-down fires the boost into its 0.73 pF"),
    *inverter_nstack("ENB", "hold", "enb", "4u", "5u", 2, 2, note="20 fF mirror switch gate",
                       note_n="stacked because enb is high in standby"),
    *inverter_pstack("EN", "enb", "en", "3u", "8u", 1, 4, note="20 fF mirror switch gate, follows enb",
                       note_n="small, en is low in standby"),
    wire_load("CW1", "swb", "vss", "20f", note="route to the tank switch"),
    wire_load("CW2", "kick", "vss", "10f", note="route to the boost"),
    wire_load("CW3", "hold", "vss", "10f", note="route to the boost"),
    wire_load("CW4", "en", "vss", "10f", note="route to the tail mirror"),
    wire_load("CW5", "enb", "vss", "10f", note="route to the tail mirror"),
]
