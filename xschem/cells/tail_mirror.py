from draw import nmos, pmos, wire_load

PORTS = ["vdd:io", "vss:io", "ibias:io", "en:in", "enb:in", "tail:io"]

DEVICES = [
    pmos("MREF", d="gate", g="gate", s="vdd", b="vdd", w="2u", l="0.3u", ng=1,
         note="reference diode, one 2u finger"),
    pmos("MTAIL", d="tail", g="gate", s="vdd", b="vdd", w="26u", l="0.3u", ng=13,
         note="13 fingers of the reference, 260 uA, sets the amplitude; gate node near 100 fF by estimate"),
    nmos("MCUT", d="gate", g="en", s="ibias", b="vss", w="2u", l="0.13u", ng=1,
         note="opens the reference branch while data is low"),
    pmos("MCUTP", d="gate", g="enb", s="ibias", b="vdd", w="2u", l="0.13u", ng=1,
         note="with MCUT a transmission gate, small drop at ss_cold"),
    pmos("MOFF", d="gate", g="en", s="vdd", b="vdd", w="1u", l="0.13u", ng=1,
         note="pulls the gate to vdd while data is low"),
    wire_load("CWG", net="gate", ground="vss", c="10f", note="gate strap"),
]
