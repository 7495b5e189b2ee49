from draw import cmim, nmos, rppd, wire_load

PORTS = ["vss:io", "vdd:io", "band0:in", "band1:in", "band2:in", "band3:in", "antp:io", "antn:io"]

# per bit: unit cap side, series switch width and fingers, pull-down width and fingers
UNITS = [
    ("16.3u", "40u", 8, "5u", 1),
    ("23u", "80u", 16, "10u", 2),
    ("32.6u", "160u", 32, "20u", 4),
    ("46.1u", "320u", 64, "40u", 8),
]

# the fixed pair is the trim point for the band centre
DEVICES = [
    cmim("Cfp", "antp", "antn", "40u", "40u", note="2.4 pF, trimmed to centre 404 to 428 MHz between ff_hot and ss_cold"),
    cmim("Cfn", "antn", "antp", "40u", "40u", note="2.4 pF, mirrored so each pin carries one bottom plate"),
]

for bit, (side, series_w, series_ng, pull_w, pull_ng) in enumerate(UNITS):
    band = f"band{bit}"
    a = f"a{bit}"
    b = f"b{bit}"
    weight = 2 ** bit
    DEVICES += [
        cmim(f"Ca{bit}", a, "antp", side, side, note=f"{0.4 * weight:.1f} pF, step {0.18 * weight:.2f} pF differential"),
        cmim(f"Cb{bit}", b, "antn", side, side, note=f"{0.4 * weight:.1f} pF, step {0.18 * weight:.2f} pF differential"),
        nmos(f"Ms{bit}", a, band, b, "vss", series_w, "0.13u", ng=series_ng,
             note=f"{22 / weight:.1f} Ohm at ss_cold, unit Q above 60"),
        nmos(f"Mpa{bit}", a, band, "vss", "vss", pull_w, "0.13u", ng=pull_ng, note="holds a at vss when on"),
        nmos(f"Mpb{bit}", b, band, "vss", "vss", pull_w, "0.13u", ng=pull_ng, note="holds b at vss when on"),
        rppd(f"Rka{bit}", "antp", a, "vss", "0.5u", "390u", note="200 kOhm, off node follows antp"),
        rppd(f"Rkb{bit}", "antn", b, "vss", "0.5u", "390u", note="200 kOhm, off node follows antn"),
        wire_load(f"Cwb{bit}", band, "vss", "20f", note="band route"),
    ]

DEVICES += [
    wire_load("Cwp", "antp", "vss", "20f", note="tank pin route"),
    wire_load("Cwn", "antn", "vss", "20f", note="tank pin route"),
]
