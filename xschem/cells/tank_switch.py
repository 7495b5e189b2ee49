from draw import nmos, wire_load

PORTS = ["swb:in", "vss:io", "antp:io", "antn:io"]

DEVICES = [
    nmos("MSW", d="antp", g="swb", s="antn", b="vss", w="40u", l="0.13u", ng=8,
         note="about 50 Ohm at ss_cold with the gate drive the common mode leaves"),
    wire_load("CWS", net="swb", ground="vss", c="20f", note="gate route"),
]
