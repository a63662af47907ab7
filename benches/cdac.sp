* Capacitor array group weights

* Top plate source
VTOP TOP 0 DC 0.5 AC 0

* Bottom plate sources
VB8 B8 0 DC 0.5 AC 0
VB7 B7 0 DC 0.5 AC 0
VB6 B6 0 DC 0.5 AC 0
VB5 B5 0 DC 0.5 AC 0
VB4 B4 0 DC 0.5 AC 0
VB3 B3 0 DC 0.5 AC 0
VB2 B2 0 DC 0.5 AC 0
VB1 B1 0 DC 0.5 AC 0
VB0 B0 0 DC 0.5 AC 0
VBD BD 0 DC 0.5 AC 0

XDUT TOP B8 B7 B6 B5 B4 B3 B2 B1 B0 BD 0 cdac

* Reference unit
VUNITTOP unit_top 0 DC 0.5 AC 0
VUNITBOTTOM unit_bottom 0 DC 0.5 AC 1
XUNIT unit_top unit_bottom cap_cmim w=1.14u l=1.145u

.control
let scale = 1e15 / (2 * pi * 1e6)

* Read the reference unit
* Each reading is copied into the constant plot and its ac plot destroyed, so
* a failed ac run leaves no earlier plot to be read in its place.
ac lin 1 1meg 1meg
set run = $curplot
setplot const
let unit_ff = imag({$run}.vunittop#branch) * scale
destroy $run
echo "unit_ff = $&unit_ff"

* Drive one group at a time
foreach group 8 7 6 5 4 3 2 1 0 d
  alter @vb{$group}[acmag] = 1
  ac lin 1 1meg 1meg
  set run = $curplot
  setplot const
  let value = imag({$run}.vtop#branch) * scale
  destroy $run
  alter @vb{$group}[acmag] = 0
  let cap_b{$group}_ff = value
  echo "cap_b{$group}_ff = $&value"
  unlet value
end

* Sum the groups
let cap_total_ff = cap_b8_ff + cap_b7_ff + cap_b6_ff + cap_b5_ff + cap_b4_ff + cap_b3_ff + cap_b2_ff + cap_b1_ff + cap_b0_ff + cap_bd_ff
let lsb_ff = cap_total_ff / 512
echo "cap_total_ff = $&cap_total_ff"
echo "lsb_ff = $&lsb_ff"

* Compare each group with its weight
let units = 256
foreach group 8 7 6 5 4 3 2 1 0 d
  let error = cap_b{$group}_ff / lsb_ff - units
  let wiring = cap_b{$group}_ff - units * unit_ff
  let error_b{$group}_lsb = error
  echo "error_b{$group}_lsb = $&error"
  echo "wiring_b{$group}_ff = $&wiring"
  unlet error wiring
  let units = units / 2
  if units < 1
    let units = 1
  end
end

* Take the worst group
let weight_error_lsb = abs(error_b8_lsb)
foreach group 7 6 5 4 3 2 1 0 d
  let error = abs(error_b{$group}_lsb)
  if error > weight_error_lsb
    let weight_error_lsb = error
  end
  unlet error
end
echo "weight_error_lsb = $&weight_error_lsb"

* Drive the top plate alone
alter @vtop[acmag] = 1
ac lin 1 1meg 1meg
set run = $curplot
setplot const
let top_total_ff = -imag({$run}.vtop#branch) * scale
destroy $run
let top_vss_ff = top_total_ff - cap_total_ff
let gain = cap_total_ff / top_total_ff
echo "top_total_ff = $&top_total_ff"
echo "top_vss_ff = $&top_vss_ff"
echo "gain = $&gain"
.endc

.end
