* Capacitor array unit groups
* Each bottom plate is driven by its own 1 V ac source with the top plate held at 0.5 V,
* so every source current reads that group's capacitance alone.

* Hold the top plate at ac ground
VTOP TOP 0 DC 0.5

* Drive every bottom plate
VB8 B8 0 DC 0.5 AC 1
VB7 B7 0 DC 0.5 AC 1
VB6 B6 0 DC 0.5 AC 1
VB5 B5 0 DC 0.5 AC 1
VB4 B4 0 DC 0.5 AC 1
VB3 B3 0 DC 0.5 AC 1
VB2 B2 0 DC 0.5 AC 1
VB1 B1 0 DC 0.5 AC 1
VB0 B0 0 DC 0.5 AC 1
VBD BD 0 DC 0.5 AC 1

XDUT TOP B8 B7 B6 B5 B4 B3 B2 B1 B0 BD cdac

.control
ac lin 1 1meg 1meg

* Convert each source current to femtofarads
let scale = 1e15 / (2 * pi * 1e6)
let cap_b8_ff = abs(imag(i(vb8))) * scale
echo "cap_b8_ff = $&cap_b8_ff"
let cap_b7_ff = abs(imag(i(vb7))) * scale
echo "cap_b7_ff = $&cap_b7_ff"
let cap_b6_ff = abs(imag(i(vb6))) * scale
echo "cap_b6_ff = $&cap_b6_ff"
let cap_b5_ff = abs(imag(i(vb5))) * scale
echo "cap_b5_ff = $&cap_b5_ff"
let cap_b4_ff = abs(imag(i(vb4))) * scale
echo "cap_b4_ff = $&cap_b4_ff"
let cap_b3_ff = abs(imag(i(vb3))) * scale
echo "cap_b3_ff = $&cap_b3_ff"
let cap_b2_ff = abs(imag(i(vb2))) * scale
echo "cap_b2_ff = $&cap_b2_ff"
let cap_b1_ff = abs(imag(i(vb1))) * scale
echo "cap_b1_ff = $&cap_b1_ff"
let cap_b0_ff = abs(imag(i(vb0))) * scale
echo "cap_b0_ff = $&cap_b0_ff"
let cap_bd_ff = abs(imag(i(vbd))) * scale
echo "cap_bd_ff = $&cap_bd_ff"
let total = cap_b8_ff + cap_b7_ff + cap_b6_ff + cap_b5_ff + cap_b4_ff + cap_b3_ff + cap_b2_ff + cap_b1_ff + cap_b0_ff + cap_bd_ff
echo "cap_total_ff = $&total"
.endc

.end
