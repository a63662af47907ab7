sar_adc datasheet
=================

``sar_adc`` is a 9-bit differential successive-approximation ADC hard
macro on IHP SG13G2, built from sg13_lv devices and sg13g2_stdcell logic.
It converts ±1.0 V differential about a 0.5 V common mode at 100 kS/s from a
1.2 MHz clock, twelve cycles a conversion, and draws 3.6 uW of analog power
at typical. It is meant for the monitor of an optical-link transceiver
(laser bias, received power, die temperature). Between samples you can
power it down with the PD pin, and it wakes up in a fixed number of clock
cycles.

The figures below come from the project's sign-off runs. Each one says
whether it comes from the numpy model, from the schematic (every analog
block as transistors with estimated wire loads, the controller in
co-simulation) or from the extracted layouts of the comparator and the
capacitor arrays, the blocks drawn so far.

Block diagram
-------------

::

   VINP ──[bp_switch x10]──┐                    ┌──[bp_driver x10]── VREF/VSS
                           ├─ cdac (p) ─ TOPP ──┤
                           │               │    └─ top_switch ─┐
                           │          comparator ─ CMP ─┐      ├── VCM ── vcm_gen ── PD
                           │               │            │      │
   VINN ──[bp_switch x10]──┴─ cdac (n) ─ TOPN ── top_switch ───┘
                                                        │
   CLK, RST_N, PD, RATE2..0 ──────────────────── sar_ctrl ── DOUT8..0, VALID

The input is sampled on the bottom plates of two binary-weighted arrays of
512 cap_cmim units each while both top plates sit at VCM. The top switches
open first, and the bottom plates move only after that, so the
signal-dependent charge of the bottom-plate switches never reaches the top
plates. The bottom-plate drivers then set the trial code on the p side and
its complement on the n side, and a StrongARM comparator with an SR latch
decides one bit a cycle. The controller ``sar_ctrl`` drives every analog
control through an sg13g2_buf_2 and reads the comparator through an
sg13g2_buf_1.

Transfer function
-----------------

The output is offset binary:

``DOUT = clip(floor((VINP - VINN) / LSB + 255.5), 0, 511)``, with
``LSB = 2 VREF / 512`` = 3.906 mV at VREF = 1.0 V.

An input of k LSB sits in the middle of code 255 + k. Code 0 and code 511
take every input beyond the ends of the range.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 64

   * - Port
     - Direction
     - Level
     - Use
   * - VINP, VINN
     - analog in
     - 0 V to 1.0 V
     - differential input about a 0.5 V common mode
   * - VREF
     - supply
     - 1.0 V
     - reference, feeds the bottom-plate drivers and the VCM divider
   * - AVDD
     - supply
     - 1.08 V to 1.32 V
     - comparator and VCM generator
   * - DVDD
     - supply
     - as AVDD
     - controller and its interface cells
   * - VSS
     - ground
     - 0 V
     - one ground for the macro
   * - CLK
     - in
     - DVDD
     - 1.2 MHz conversion clock
   * - RST_N
     - in
     - DVDD
     - asynchronous reset, active low; clears DOUT and VALID and restarts
       the wake-up sequence
   * - PD
     - in
     - DVDD
     - power-down, active high
   * - RATE2 to RATE0
     - in
     - DVDD
     - rate, held static: 0 converts every frame, r from 1 to 7 converts
       one frame in every 2^r and powers the core down in between
       (Duty-cycled mode)
   * - DOUT8 to DOUT0
     - out
     - DVDD
     - result, offset binary, DOUT8 the MSB, loaded at the start of cycle 0
   * - VALID
     - out
     - DVDD
     - high for one cycle with each new result

Assert RST_N at power-up. DOUT is cleared only by RST_N, so that the last
result stays readable while the macro is powered down. Without a reset DOUT
is unknown until the first VALID, while every other output is defined
within a quarter cycle.

Conversion timing
-----------------

A conversion takes twelve cycles of CLK, and the sampling instant is the
rising edge of cycle 2, where the top switches open.

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - Cycle
     - Rising edge
     - Falling edge
   * - 0
     - DOUT takes bits 8 to 1 and the bit-0 decision, VALID rises if a
       conversion completed; top and bottom switches close, drivers release
     -
   * - 1
     - sampling continues
     -
   * - 2
     - top switches open (sampling instant)
     - bottom switches open
   * - 3
     - drivers take the trial code 100000000
     - comparator decides bit 8
   * - 4 to 11
     - bit k+1 is kept or cleared, bit k is set
     - comparator decides bit k
   * - 12 = 0
     - the bit-0 decision goes straight to DOUT
     -

::

   cycle   0     1     2     3     4     5     6     7     8     9     10    11    0
   CLK     ‾‾‾___‾‾‾___‾‾‾___‾‾‾___‾‾‾___‾‾‾___‾‾‾___‾‾‾___‾‾‾___‾‾‾___‾‾‾___‾‾‾___‾‾‾___
   top_en  ‾‾‾‾‾‾‾‾‾‾‾‾____________________________________________________________‾‾‾‾‾‾
   bp_en   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾_________________________________________________________‾‾‾‾‾‾
   drv_en  __________________‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾______
   cmp_clk _____________________‾‾‾___‾‾‾___‾‾‾___‾‾‾___‾‾‾___‾‾‾___‾‾‾___‾‾‾___‾‾‾______
   VALID   ________________________________________________________________________‾‾‾‾‾‾
   DOUT     last result                                                            X new

top_en, bp_en, drv_en and cmp_clk are internal. They are shown so that you
can see which half cycle the array and the comparator use. DOUT and VALID
change just after the rising edge of cycle 0 and hold for one cycle, so take
DOUT at the next rising edge of CLK while VALID is high. The controller's
flow constrains them to arrive within half a period of the edge.

The array holds the input once the bottom switches open at the falling edge
of cycle 2, so VINP and VINN may move from then until the rising edge of
cycle 0. Keep them still in the half cycle after the sampling instant. The
top plates already float then and follow the input, and a step of about
full scale there drives them past the rails and moves the code. A copy of
the converter bench with its inputs stepping between +250 and -250 LSB
0.1 us after each sampling instant gave codes 11 LSB off at fast and 3 LSB
off at typical, and the same steps 0.5 us after the instant gave exact
codes at fast (schematic with the extracted comparator and arrays, runs
outside CI).

The codes follow the input as it was an aperture delay before the sampling
instant, because the array's charging current flows through the top
switches. That delay is 16.6 ns at typical, 112.5 ns at slow and 6.3 ns at
fast, and it varies by at most 3.3 ns over the input range (schematic with
the extracted comparator and the schematic arrays, ``signoff sim
signoff/sar_adc.toml aperture``, before the arrays were drawn). A fixed
delay costs no SNDR.

Power-down and wake-up
----------------------

With PD high the VCM generator opens its divider and bias branches and
pulls VCM to VSS, the comparator sits in reset with no tail current, every
bottom plate is held at VSS with the drivers' enable pmos off, and every
switch is open except the top switches. A conversion in progress is
abandoned and VALID never flags it. DOUT keeps the last result until the
next VALID or RST_N.

PD enters a two-stage synchroniser whose stages are set asynchronously, so
a PD pulse shorter than a cycle still restarts the whole wake-up sequence.
Once the synchronised PD falls, the controller samples for three cycles
instead of two while VCM comes up, then converts as usual. The release of
RST_N with PD low starts the same sequence.

.. list-table:: Timing after PD falls, counted in rising edges of CLK
   :header-rows: 1

   * - Event
     - Rising edge after PD falls
     - Time after PD falls at 1.2 MHz
   * - first sampling instant (top switches open)
     - 5th
     - 3.33 us to 4.17 us
   * - first VALID, DOUT holds the first code
     - 15th
     - 11.67 us to 12.50 us
   * - end of that VALID, take DOUT here
     - 16th
     - 12.50 us to 13.33 us
   * - each later VALID in continuous conversion
     - 15th + 12 k
     -

If PD falls a fraction f of a period after a rising edge, the nth edge
comes (n - f) periods later, which gives the ranges above. The first stage
is set asynchronously and released by the clock, so a release that falls
within the flip-flop's recovery time of an edge may be counted from the
next edge, one period later.

PD may rise at any time. It clears VALID at once through the synchroniser's
asynchronous set, and it never changes DOUT. To read every result of
single conversions, raise PD at or after the rising edge that ends VALID
(the 16th), take DOUT at that edge, and note that DOUT stays valid while
the macro is powered down. If PD rises while VALID is high, the VALID pulse
is cut short but DOUT still holds the code.

.. list-table:: Wake-up after PD release (schematic, extracted comparator and arrays)
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - VCM error at the first sampling instant
     - -0.41 mV to -0.42 mV
     - -2.90 mV to -2.91 mV
     - -0.30 mV to -0.34 mV
   * - first code less the settled code, inputs at ±250 LSB
     - 0
     - 0
     - 0

The figures cover four releases, 0.1 and 0.6 of a cycle after a rising
edge of CLK, in the wake-up bench of the clean-clone CI run of commit
``42a145f``, where each release is followed by its first conversion and one
settled conversion. The waveform below is the first release of that run.
The specification's limit is 10 us from release to the first conversion
within 2 LSB of a settled one, and the wake-up row under Electrical
characteristics counts to that conversion's sampling instant. The hold of
three sampling cycles is one cycle more than the shortest that gave a
first code equal to the settled code and VCM within 20 mV of its settled
level at every corner and at seven crossings of the ranges (design notes,
Duty-cycled mode), so the first sampling instant comes about 6 us before
the limit.

The power-down current is measured from reset and again 10 us to 20 us
after PD rises following a conversion, and the electrical table gives the
larger. In the first microseconds after a conversion the VREF current is
higher, by about 0.5 nA at 2 us and 0.1 nA at 10 us at typical and slow,
because the drivers' inner nodes that sat at VREF leak back slowly, so the
figure holds from 10 us after PD rises.

.. figure:: wakeup.png

   VCM, top_en (solid) and VALID (dashed) after the first PD release at each
   corner, traces set apart by 1.5 V (schematic with the extracted
   comparator and arrays, wake-up bench of the clean-clone CI run of
   ``42a145f``, drawn by ``tools/datasheet_plots.py``).

Duty-cycled mode
----------------

A monitor rarely needs 100 kS/s, so the rate pins let the macro convert
one frame of twelve cycles in every 2^r and hold the analog core in the PD
pin's power-down state in between. Every sample is then the first
conversion after a wake, and it is as accurate as a continuous one: the
core is released early enough that VCM has settled and the code equals
the settled code.

.. list-table:: Rates at a 1.2 MHz clock, typical (tt, 1.2 V, 27 C)
   :header-rows: 1

   * - RATE
     - Period
     - Sample rate
     - Energy per conversion
     - Average analog power
   * - 0
     - 12 cycles
     - 100 kS/s
     - 35.56 pJ
     - 3.556 uW, measured
   * - 1
     - 24 cycles
     - 50 kS/s
     - 39.15 pJ
     - 1.96 uW, computed
   * - 2
     - 48 cycles
     - 25 kS/s
     - 39.15 pJ
     - 981 nW, computed
   * - 3
     - 96 cycles
     - 12.5 kS/s
     - 39.15 pJ
     - 492 nW, computed
   * - 4
     - 192 cycles
     - 6.25 kS/s
     - 39.15 pJ
     - 247 nW, computed
   * - 5
     - 384 cycles
     - 3.13 kS/s
     - 39.15 pJ
     - 125 nW, computed
   * - 6
     - 768 cycles
     - 1.56 kS/s
     - 39.15 pJ
     - 63.3 nW, computed
   * - 7
     - 1536 cycles
     - 781 S/s
     - 39.15 pJ
     - 32.8 nW, computed

At RATE = 0 the energy is the analog power divided by the sample rate. At
RATE = 1 to 7 the energy of one conversion, its wake included, and the
idle power come from the wake-up bench's three periods at RATE = 1 on
transistors. The average power at each rate is computed from them as
energy x sample rate + idle power. The idle power is read in the last
cycle before a wake at RATE = 1, only 8.3 us after a conversion, where
the drivers' inner nodes still leak back from VREF. After a longer idle it
falls towards the power-down current of a macro that never woke
(0.714 nA at typical), so the figures at the slower rates are
conservative. The figures are analog power, AVDD and VREF. The
controller's DVDD power is not simulated, since the controller runs in
Icarus, and is not included. It keeps clocking at 1.2 MHz through the idle
stretches.

A period of 2^r frames runs as follows, with the hold H = 1 cycle.

.. list-table:: One period at RATE = r, in rising edges of CLK after VALID
   :header-rows: 1

   * - Step
     - Edges after VALID
     - Core
   * - idle
     - 0 to 12 x 2^r - 12 - H
     - powered down as with PD high: VCM at VSS, comparator in reset,
       bottom plates at VSS, top switches closed
   * - wake and sample
     - from 12 x 2^r - 12 - H
     - VCM generator on, top and bottom switches closed, drivers released
   * - sampling instant
     - 12 x 2^r - 10
     - top switches open
   * - conversion
     - 12 x 2^r - 9 to 12 x 2^r - 1
     - as in continuous conversion
   * - VALID, DOUT loads
     - 12 x 2^r
     - powered down again at the same edge

The sampling instants are exactly 12 x 2^r cycles apart, and DOUT holds
each result until the next VALID. The core wakes H + 2 = 3 cycles before
the sampling instant, where the PD pin's release needs two edges of its
synchroniser as well.

RATE is meant to be static, but it may come from another clock domain.
Change its three bits within half a CLK period of each other. It passes a
two-stage synchroniser, and a new rate is taken at the edge that
ends a period only if the last two synchronised samples agree, so hold a
new RATE for at least three rising edges before a period ends to have it
taken there. Otherwise the period repeats at the old rate and the new one
is taken at the next period's end. A RATE whose bits change within that
half period of each other can therefore never start a period of a rate
that was never set.
After RST_N the rate is 0 until the first period ends.

PD and RST_N keep their meaning at every rate and in every step. PD high
powers the core down at once and abandons a conversion, and its release
starts the pin's wake-up sequence: the first conversion comes as under
Power-down and wake-up, and the periods at the current rate follow from
its VALID.

.. list-table:: Duty-cycled conversions on transistors, RATE = 1, inputs at +250, -250 and +250 LSB
   :header-rows: 1

   * - Figure
     - Limit
     - Typical
     - Slow
     - Fast
   * - code less the settled code at the same input
     - 0 (own)
     - 0
     - 0
     - 0
   * - VCM at the sampling instant less its settled level
     - ± 20 mV (own)
     - -0.17 mV
     - -2.58 mV
     - -0.02 mV
   * - energy per conversion, wake included, AVDD and VREF
     - ≤ 45 pJ at typical (own)
     - 39.15 pJ
     - 25.64 pJ
     - 66.25 pJ
   * - idle current, AVDD and VREF
     -
     - 2.02 nA
     - 2.33 nA
     - 11.35 nA
   * - average analog power at RATE = 7, computed
     - ≤ 36 nW at typical (own)
     - 32.76 nW
     - 22.39 nW
     - 66.10 nW

The figures come from the wake-up bench of the clean-clone CI run of commit ``42a145f`` (schematic, extracted
comparator and arrays).

.. figure:: duty_period.png

   One period at RATE = 1 at typical: VCM, and the core's power-down, top
   switch, bottom switch and VALID controls, from the VALID that starts the
   period (schematic with the extracted comparator and arrays, wake-up
   bench of the clean-clone CI run of commit ``42a145f``, drawn by ``tools/datasheet_plots.py``).

Electrical characteristics
--------------------------

Typical is tt, 1.2 V, 27 C; slow is ss, 1.08 V, 0 C with wcs passives; fast
is ff, 1.32 V, 70 C with bcs passives. VREF is 1.0 V at every corner. The
figures come from the run of ``.ci/run`` on a clean clone of commit
``42a145f`` unless the row names another run. Every transistor figure
simulates the extracted comparator and arrays.

.. list-table::
   :header-rows: 1
   :widths: 34 14 11 11 11 19

   * - Parameter
     - Limit
     - Typical
     - Slow
     - Fast
     - Source
   * - SNDR, -1 dBFS, 100 kS/s, worst of 20 mismatch samples
     - ≥ 50 dB (slow, 70 C), ≥ 53 dB (typical, stretch)
     - 54.43 dB
     - 54.46 dB at 70 C
     -
     - model of the extracted arrays, comparator noise an estimate from .noise
   * - DNL, INL, worst of 2 mismatch samples at slow, 70 C
     -
     -
     - 0.18 LSB, 0.14 LSB
     -
     - model of the extracted arrays (``make model-records`` at ``dc0bb3e``)
   * - code error, 8 DC inputs in mid-code
     - ≤ 1 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - schematic, extracted comparator and arrays
   * - code error, 16 conversions of a -1 dBFS 6.25 kHz sine
     - ≤ 1 LSB
     - 1 LSB
     -
     -
     - schematic, extracted comparator and arrays
   * - model codes less transistor codes, 8 inputs a quarter LSB from an
       edge
     - ≤ 1 LSB
     - 0 LSB (no point differs)
     - 0 LSB (no point differs)
     - 0 LSB (no point differs)
     - model and schematic, extracted comparator and arrays, without
       mismatch
   * - analog power at 100 kS/s, AVDD and VREF
     - ≤ 10 uW
     - 3.56 uW
     -
     -
     - schematic, extracted comparator and arrays
   * - power-down current, AVDD and VREF, the larger of from reset and
       10 us to 20 us after a conversion
     - ≤ 50 nA (≤ 10 nA at typical, stretch)
     - 0.714 nA
     - 0.176 nA
     - 9.86 nA (26.9 nA at 1.08 V)
     - schematic, extracted comparator and arrays
   * - wake-up, release to the first sampling instant whose code is
       within 2 LSB
     - ≤ 10 us
     - 4.09 us
     - 4.09 us
     - 4.09 us
     - schematic, extracted comparator and arrays
   * - comparator offset, \|mean\| + 3 sigma of 30 samples
     - ≤ 12 mV
     - 3.45 mV
     - 3.46 mV
     - 3.46 mV
     - extracted
   * - comparator decision for 2 mV
     - ≤ 20 ns
     -
     - 4.88 ns
     -
     - extracted
   * - comparator noise at its own input, which the top plates' loads raise
       by 1.26 when referred to VINP - VINN
     -
     - 0.16 mV to 0.17 mV rms
     - 0.14 mV rms (0.17 mV to 0.18 mV at 70 C)
     - 0.20 mV rms
     - model's estimate from .noise on the input pair, latch phase left out
   * - VCM loop phase margin, worse load
     - ≥ 60 deg
     - 74.9 deg
     - 77.3 deg
     - 73.0 deg
     - schematic
   * - aperture delay, differential
     -
     - 16.6 ns
     - 112.5 ns
     - 6.3 ns
     - schematic arrays, extracted comparator (``signoff sim``, before the
       arrays were drawn)
   * - comparator area
     -
     - 558 um2
     -
     -
     - layout
   * - capacitor array area, one side
     -
     - 4667 um2
     -
     -
     - layout

.. figure:: model_sndr_samples.png

   SNDR of each mismatch sample of the two SNDR rows (model of the
   extracted arrays, clean-clone CI run of ``dc0bb3e``, drawn by
   ``tools/datasheet_plots.py``). The clean-clone CI run of ``42a145f``
   read the same worst samples, 54.46 dB and 54.43 dB.

.. figure:: model_spectrum.png

   Spectrum of mismatch sample 1 at slow, 70 C, and its SNDR over the input
   frequency (model of the extracted arrays, ``make model-records`` at
   ``dc0bb3e``).

.. figure:: model_linearity.png

   DNL and INL of mismatch sample 1 at slow, 70 C, without noise draws
   (model of the extracted arrays, ``make model-records`` at ``dc0bb3e``).

The model has no tracking, aperture or settling terms, so its SNDR does not
change with the input frequency. The aperture delay above bounds what the
transistors add.

Layout
------

The comparator and the capacitor arrays are drawn so far. The comparator is
27.1 um by 20.6 um (558 um2), with its input pair interdigitated ABBA, edge
dummies, matched FP and FN routing and a substrate tie ring.

.. figure:: comparator_layout.png

   The comparator's layout (``make layout-png``).

Each side's array is 89.54 um by 52.12 um (4667 um2): 512 unit MIMs in 32
columns of 16, in a ring of 100 dummy units whose top plates are on TOP
and whose lower plates are on VSS. Bits 8 to 5 take whole columns in
common-centroid order, and bits 4 to 0 and the dummy unit share the two
centre columns. One TopMetal1 sheet is the top plate, and the bottom-plate
lines run under the lower plates with VSS under every gap between rows.
The bottom-plate pins are on Metal3 along the lower edge, TOP is on the
sheet at the inner side, and VSS is on the ring. Two arrays and the
comparator add up to 9892 um2. Both blocks are clean in the kit's DRC and
match their schematics in LVS, and every converter bench and the model's
block decks simulate their extracted netlists.

.. figure:: cdac_layout.png

   One side's capacitor array (``make layout-png``).

Application notes
-----------------

Source impedance
  Each input charges about 1.5 pF through its bottom-plate switches during
  the sampling phase, two cycles (1.67 us) in steady conversion: 1.2 pF of
  array and about 0.3 pF of the array's bottom-plate wiring to VSS in its
  extraction. The array's charge also flows through the top switches to
  VCM, so while the array samples the top switches are in series with the
  source and the bottom-plate switches. Every converter bench of the
  project feeds each input through 1 kohm. A 100 kohm source on each input
  fails to settle a full-scale step within 1 LSB at slow: in a copy of the
  converter bench with its inputs stepping between +250 and -250 LSB 0.6 us
  after each sampling instant, the codes were 2 LSB off (schematic with the
  extracted comparator and arrays, a run outside CI). Keep the source
  low-impedance at the sampling instant, because a source that still moves
  then adds its own aperture error.

Reference and supplies
  The macro holds 10 pF of decoupling on each of VREF, AVDD and DVDD, and
  every run fed them through 10 ohm and 1 nH. VREF supplies the bottom-plate
  drivers, and its error at each decision enters the code directly, so keep
  its source impedance at or below those values and decouple it close to
  the macro. VREF sets the full scale, 2 VREF differential.

Input beyond full scale
  Inputs beyond ±VREF differential give code 0 or 511. Keep each pin
  between VSS and 1.0 V. Inputs beyond the rails forward-bias the
  switches' junctions, and that was not simulated.

Power-down use
  Between samples you can hold PD high. A single conversion then needs PD
  low from its release to the rising edge that ends its first VALID, and
  DOUT holds the code while PD is high (Power-down and wake-up).
  ``make example`` runs three such conversions. The power-down current at
  typical is 0.711 nA after a conversion and 0.642 nA from reset.

Stopped or slow clock
  The top plates float from the sampling instant until the bit-0 decision,
  so a clock that stops or slows inside a conversion lets leakage move the
  charge that the remaining decisions read, and the code moves toward the
  trial that the arrays hold while the clock waits. The drift is largest
  at fast (ff, 1.32 V, 70 C) and grows with the residue on the plates.
  With CLK held high in cycle 3 at -250 LSB, where the plates hold a
  250 LSB residue, a stop of 15 us left the code 1 LSB high at fast and
  20 us left it 2 LSB high. In cycle 5 at -231 LSB (a 39.5 LSB residue),
  175 us kept the code within 1 LSB and 200 us did not. A steady clock of
  100 kHz kept both inputs within 1 LSB, and 62.5 kHz moved -231 LSB by
  2 LSB. So keep any stop inside a conversion at or below 15 us, and the
  clock at or above 100 kHz. If you must stop CLK for longer, stop it in
  cycle 0 or 1, while the top plates are held at VCM. These figures come
  from the schematic with the extracted comparator at fast, with CLK held
  high and negative inputs only (``make clock-stop``, and the
  ``clock_stop_code`` row of the CI run for 15 us in cycle 3).

Integration
-----------

The macro's netlist is the subcircuit ``sar_adc`` in
``benches/include/sar_adc.spice``. That file includes the analog core
(``spice/sar_core.spice``) and runs the controller in Icarus through
ngspice's d_cosim, so the macro simulates in ngspice 45 with its XSPICE
code models. The ports are in this order:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Position
     - Ports
   * - 1 to 6
     - VINP, VINN, VREF, AVDD, DVDD, VSS
   * - 7 to 9
     - CLK, RST_N, PD
   * - 10 to 12
     - RATE2, RATE1, RATE0
   * - 13 to 21
     - DOUT8, DOUT7, DOUT6, DOUT5, DOUT4, DOUT3, DOUT2, DOUT1, DOUT0
   * - 22
     - VALID

The benches connect the ports by position and keep net names of their own
(d8 to d0 for DOUT8 to DOUT0).

Files and parameters
~~~~~~~~~~~~~~~~~~~~

A deck that instantiates the macro needs the following.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Item
     - Where
     - Use
   * - controller
     - ``build/rtl/sar_ctrl.vvp``
     - written by ``make rtl`` (Icarus Verilog 13) from ``rtl/sar_ctrl.sv``,
       loaded by d_cosim with ngspice's ``ivlng`` library
   * - block netlists
     - ``spice/vcm_gen.spice``, ``bp_switch.spice``, ``bp_driver.spice``,
       ``top_switch.spice``
     - instantiated by ``sar_core`` but not included by it
   * - comparator, extracted
     - ``build/signoff/comparator/netlists/comparator.spice``
     - written by ``signoff run signoff/comparator.toml`` (Magic,
       capacitance only) from the drawn comparator. Its subcircuit has the
       schematic's name and ports, so include it in place of
       ``spice/comparator.spice``. Every figure of this datasheet uses it.
   * - capacitor array, extracted
     - ``build/signoff/cdac/netlists/cdac.spice``
     - written by ``signoff run signoff/cdac.toml`` (Magic, capacitance
       only) from the drawn array, one device for each of its 612 units.
       Include it in place of ``spice/cdac.spice``, whose subcircuit has
       the same name and ports. The figures of this datasheet name the
       runs that used it.
   * - standard cells
     - ``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice``
     - sg13g2_buf_1 and sg13g2_buf_2
   * - device models
     - ``cornerMOSlv.lib``, ``cornerRES.lib`` and ``cornerCAP.lib`` in
       ``$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models``
     - sections mos_tt, res_typ and cap_typ at typical, mos_ss, res_wcs and
       cap_wcs at slow, mos_ff, res_bcs and cap_bcs at fast
   * - ``.spiceinit``
     - the folder you start ngspice from
     - ``set num_threads=1``, ``set xtrtol=7`` and one ``osdi`` line for
       each file of ``$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi``. With
       the controller's XSPICE devices in the deck ngspice otherwise drops
       its truncation-error factor from 7 to 1, and the sign-off's figures
       use 7. ngspice reads it
       before the deck (from that folder, from ``$SPICE_USERINIT_DIR`` or
       from your home folder).
   * - ``$root``
     - a link in the folder you start ngspice from
     - a link named ``$root``, in lower case, to the project's root (see
       below)
   * - ``$ROOT``
     - environment
     - the project's root, used in the include lines
   * - ``vdd``
     - ``.param``
     - logic level of the bridges and the hold sources, equal to DVDD. The
       macro reads no other parameter: VREF is a port, and the benches'
       ``vref`` parameter only sets their own reference source.
   * - options
     - ``.options method=gear reltol=1e-4 rshunt=1e13 itl1=1000 pivtol=1e-18 pivrel=1e-6``
     - the sign-off's settings
   * - ``.ic``
     - ``v(xadc.xcore.cmp_q)=0 v(xadc.xcore.cmp_qb)={vdd}``
     - holds the comparator's SR latch low while the transient's operating
       point is solved, as ``benches/include/controls.spice`` does, so the
       latch does not start on its metastable middle (name the instance for
       your own deck)
   * - RST_N
     - low at time zero
     - the macro's simulation netlist holds the controller's outputs at
       their reset levels for the first 2 ns, because the co-simulated
       controller drives every output low at the operating point

You never edit ``sar_adc.spice`` to find the controller. It names the
controller as ``$ROOT/build/rtl/sar_ctrl.vvp`` in the d_cosim model's
``sim_args``, which ngspice hands to Icarus unexpanded and in lower case,
so the path resolves through a link named ``$root`` in the folder that
ngspice starts from (``ln -s /path/to/project '$root'``). The sign-off
replaces that path itself. ngspice also reads no title line in an
included file, and ``spice/vcm_gen.spice`` and the others begin with one,
so ``make example`` gathers the extracted comparator and array and the
four other block netlists into ``build/example/blocks.spice`` with those lines turned into
comments.

Pins in simulation
~~~~~~~~~~~~~~~~~~

The logic pins are not transistors at the pin. CLK, RST_N, PD and RATE2 to RATE0 are read
by an XSPICE adc_bridge with its threshold at vdd/2 and its default 1 ns of
delay, each pin loaded by 5 fF, and the controller then runs in Icarus.
The controller's outputs come back through dac_bridge outputs that switch
between 0 V and the vdd parameter in 0.2 ns. An sg13g2_buf_2 on DVDD then
drives every analog control inside ``sar_core`` and every result pin
(DOUT8 to DOUT0 and VALID) in ``sar_adc``. The result pins therefore have a
kit cell's drive and DVDD's level, while the input thresholds and the
buffers' input levels follow vdd, so keep vdd equal to DVDD. The
comparator's decision reaches the controller through an sg13g2_buf_1 on
DVDD. The controller's own logic draws no current in simulation.

The benches drive the pins as follows.

.. list-table:: Pin conditions in the benches
   :header-rows: 1
   :widths: 18 32 12 20 18

   * - Pin
     - Source
     - Edges
     - Load
     - Taken from
   * - VINP, VINN
     - ideal source through 1 kohm each
     - 1 ns steps
     - the macro's own
     - ``inputs.spice``, ``converter.sp``
   * - VREF, AVDD, DVDD
     - ideal source through 10 ohm and 1 nH
     - DC
     - the macro's 10 pF of decoupling on each
     - ``supplies.spice``, ``sar_core.spice``
   * - CLK
     - 1.2 MHz pulse from 0 V to vdd through 50 ohm
     - 1 ns
     - 5 fF
     - ``controls.spice``, ``sar_adc.spice``
   * - RST_N, PD, RATE2 to RATE0
     - PWL source from 0 V to vdd through 50 ohm
     - 1 ns
     - 5 fF
     - ``controls.spice``, each bench
   * - DOUT8 to DOUT0, VALID
     - sg13g2_buf_2 on DVDD
     - the cell's own
     - none in the benches, 10 fF each in the example deck
     - ``outputs.spice``

The 10 fF of the example deck is the load that the controller's flow puts on
each of its own outputs.

Hold RST_N low for at least 0.5 us. That is the shortest pulse in the
benches, applied from time zero in the power-down and wake-up benches,
while the others hold it for 1.2 us. No shorter pulse was simulated on
transistors. The controller's reset flip-flops are sg13g2_dfrbpq_1, and the
kit's Liberty asks a low pulse on their RESET_B of at least 0.17 ns in its
slow library (1.08 V, 125 C), 0.11 ns in its typical one (1.20 V, 25 C) and
0.08 ns in its fast one (1.32 V, -40 C) for an 18.6 ps input transition,
and 0.85 ns for a 0.52 ns transition. The adc_bridge passes any pulse that
crosses vdd/2, so a simulation will not catch a pulse shorter than these.

Example deck
~~~~~~~~~~~~

``examples/sar_adc_example.sp`` is a deck to start from. It includes the
kit's models and cells for one corner, the macro and the benches' supply,
input, control and output-load files, and makes three single conversions
of -187, 6 and 174 LSB, each in the middle of a code, with PD high between
them. PD falls 0.3 of a cycle after a rising edge, DOUT is taken at the
16th rising edge, PD rises 0.3 of a cycle later and stays high for four
cycles while the next input is applied. Run it with ``make example``
(``EXAMPLE_CORNER=slow`` or ``fast`` for the other corners), which builds
the controller, runs the comparator's and the array's sign-offs for their
extracted netlists, gathers the block netlists, writes ``corner.spice``, a ``.spiceinit`` and
the ``$root`` link, and runs the deck in ``build/example``. It prints each
code with its ideal value and the code that DOUT still holds just before
the next release, and fails unless all three codes are exact and held.
The deck lives in ``examples/`` rather than ``benches/`` because it loads
the kit itself and runs in plain ngspice, while the sign-off supplies the
models and cells of every deck in ``benches/``.

In the run of ``make example EXAMPLE_CORNER=slow`` at commit ``42a145f``
(ss, 1.08 V, 0 C, wcs passives, schematic with the extracted comparator
and arrays) the codes were 68, 261 and 429, each equal to the ideal code
and each held through the power-down that followed, and a run at typical
gave the same three codes.

What is not verified
--------------------

* The comparator and the capacitor arrays are drawn and extracted. The
  switches, drivers, VCM generator and controller are simulated from their
  schematics with estimated wire loads, as are the routes between the drawn
  blocks, and the macro as a whole has no layout yet.
* Noise is not simulated in transient. The comparator noise is an estimate
  from .noise on the input pair at its integration's operating point, and
  kT/C is added in the model.
* The SNDR comes from the model. The transistor converter was judged on DC
  inputs and a slow sine, not on a spectrum.
* The model has no tracking, aperture or settling terms. Its top-plate
  leakage comes from a deck of the converter's own top-plate netlist. The
  charge that a far top plate loses in one conversion was measured on
  transistors at 0.013 LSB, -0.007 LSB and 0.031 LSB (typical, slow,
  fast). The model's SNDR rows leave that leakage out, since it moves
  their SNDR by at most 0.02 dB.
* The transistor benches start from an operating point that ngspice
  reached without its transient fallback. They hold the controller's
  outputs at its reset levels for the first 2 ns, because the
  co-simulated controller drives every output low at the operating
  point.
* DVDD current of the controller is not counted in the analog power, the
  power-down current or the duty-cycled power, and the controller keeps
  clocking through the idle stretches.
* The duty-cycled mode was simulated on transistors at RATE = 1 only,
  three periods at each corner. Every rate, rate changes and RATE bits
  skewed around a period's end were simulated in Icarus in the
  controller's bench, and the power at the other rates is computed.
* The clock-stop sweep (``make clock-stop``) and the converter's mismatch
  runs (``make mismatch``) were made with the PD pin's earlier hold of six
  sampling cycles and were not run again with the hold of three. The
  clock-stop row of CI runs with the hold of three.
* The controller is placed and routed by the stock OpenROAD flow and timed
  at the kit's slow and fast Liberty corners, but its layout is not joined
  to the analog core.
* Inputs beyond the rails and VREF other than 1.0 V were not simulated.
  Clocks other than a steady 1.2 MHz were simulated only at fast, with
  the cases under Stopped or slow clock.
