from draw import nmos, pmos, wire_load

PORTS = ["tail:io", "vss:io", "antp:io", "antn:io"]

DEVICES = [
    nmos("MN1", d="antp", g="antn", s="vss", b="vss", w="200u", l="0.2u", ng=40,
         note="l 0.2u for low Vt; wide so the boost current barely lifts the common mode at ss_cold"),
    nmos("MN2", d="antn", g="antp", s="vss", b="vss", w="200u", l="0.2u", ng=40,
         note="matches MN1"),
    pmos("MP1", d="antp", g="antn", s="tail", b="tail", w="100u", l="0.2u", ng=20,
         note="Vsg near 0.5 V at ss_cold keeps the tail in saturation"),
    pmos("MP2", d="antn", g="antp", s="tail", b="tail", w="100u", l="0.2u", ng=20,
         note="matches MP1"),
    wire_load("CWP", net="antp", ground="vss", c="40f", note="pad route estimate"),
    wire_load("CWN", net="antn", ground="vss", c="40f", note="pad route estimate"),
    wire_load("CWT", net="tail", ground="vss", c="15f", note="tail strap"),
]
