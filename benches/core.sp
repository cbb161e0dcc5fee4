PHARB unit array DAC linearity
* ============================================================================
* core.sp    Trim DAC DNL of the drawn unit array alone
* ============================================================================

.include ../spice/pharb_core.spice

* ----------------------------------------------------------------------------
* Supply and diode feed
* ----------------------------------------------------------------------------
VDD   vdd  0 {vdd}
IBN   0    vbn 10u

* ----------------------------------------------------------------------------
* DAC drains held at 0.4 V
* ----------------------------------------------------------------------------
VDB   db   0 0.4
VD0   d0   0 0.4
VD1   d1   0 0.4
VD2   d2   0 0.4
VD3   d3   0 0.4
VD4   d4   0 0.4
VD5   d5   0 0.4
VD6   d6   0 0.4
VD7   d7   0 0.4
VDH   dh   0 0.4

* ----------------------------------------------------------------------------
* Mirror side idle
* ----------------------------------------------------------------------------
* Gates at VDD, drains held at mid-supply
VDM    dm    0 {vdd/2}
VLNA0  dlna0 0 {vdd/2}
VLNA1  dlna1 0 {vdd/2}
VLNA2  dlna2 0 {vdd/2}
VLNA3  dlna3 0 {vdd/2}
VMIX0  dmix0 0 {vdd/2}
VMIX1  dmix1 0 {vdd/2}
VMIX2  dmix2 0 {vdd/2}
VMIX3  dmix3 0 {vdd/2}
VVCO0  dvco0 0 {vdd/2}
VVCO1  dvco1 0 {vdd/2}
VVCO2  dvco2 0 {vdd/2}
VVCO3  dvco3 0 {vdd/2}
VBB0   dbb0  0 {vdd/2}
VBB1   dbb1  0 {vdd/2}
VBB2   dbb2  0 {vdd/2}
VBB3   dbb3  0 {vdd/2}
VREP   drep  0 {vdd/2}
VDC    dc    0 {vdd/2}

XCORE vdd 0 vbn vdd vdd db d0 d1 d2 d3 d4 d5 d6 d7 dh dm dlna0 dlna1 dlna2
+     dlna3 dmix0 dmix1 dmix2 dmix3 dvco0 dvco1 dvco2 dvco3 dbb0 dbb1 dbb2 dbb3
+     drep dc pharb_core

.control
op

* Group currents into the held drains
let i_base = -i(vdb)
let i_b0 = -i(vd0)
let i_b1 = -i(vd1)
let i_b2 = -i(vd2)
let i_b3 = -i(vd3)
let i_b4 = -i(vd4)
let i_b5 = -i(vd5)
let i_b6 = -i(vd6)
let i_b7 = -i(vd7)

* Output current of every code, base plus the bits that are set
let code = vector(256)
let i_code = i_base + i_b0 * (floor(code / 1) - 2 * floor(code / 2))
let i_code = i_code + i_b1 * (floor(code / 2) - 2 * floor(code / 4))
let i_code = i_code + i_b2 * (floor(code / 4) - 2 * floor(code / 8))
let i_code = i_code + i_b3 * (floor(code / 8) - 2 * floor(code / 16))
let i_code = i_code + i_b4 * (floor(code / 16) - 2 * floor(code / 32))
let i_code = i_code + i_b5 * (floor(code / 32) - 2 * floor(code / 64))
let i_code = i_code + i_b6 * (floor(code / 64) - 2 * floor(code / 128))
let i_code = i_code + i_b7 * (floor(code / 128) - 2 * floor(code / 256))

* DNL of every step, judged at both extremes
let lsb = (i_code[255] - i_code[0]) / 255
let dnl = (i_code[1,255] - i_code[0,254]) / lsb - 1
let dnl_lsb = vecmax(dnl)
print dnl_lsb
let dnl_lsb = vecmin(dnl)
print dnl_lsb

let lsb_na = lsb * 1e9
let base_lsb = i_base / lsb
let half_lsb = -i(vdh) / lsb
let vbn_v = v(vbn)
print lsb_na base_lsb half_lsb vbn_v
.endc
.end
