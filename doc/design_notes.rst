Design notes
============

These notes keep each design failure met while the converter was built,
with its cause and its fix, and each attempt at a limit not yet met. Every
figure names the run that made it. The comparator and the capacitor arrays
are drawn, and since their layouts landed the benches simulate their
extracted netlists. Every other block is simulated from its schematic.

Runs are named by the command that made them, for example
``signoff sim signoff/sar_adc.toml converter --corner typical``. The run
folders are ``build/signoff/sar_adc.sim.BENCH/spec/BENCH/CORNER``.

CI time
-------

On the first cut, with the schematic comparator, one run of the converter
bench (97.2 us of simulated time, a wake-up and nine conversions) took
7 min 52 s of CPU time at typical
(``signoff sim signoff/sar_adc.toml converter --corner typical``, one
thread). That is about 50 s of CPU a conversion, so a conversion costs
about 8 % more than the plan's table assumed for the converter bench (6 min
a run). The sine bench (176 us, seventeen conversions) took 11 min 51 s at
typical. The CPU table of the plan is corrected with these figures in the
table below, which counts runs, corners and samples.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - One run (CPU)
     - CPU minutes
   * - converter
     - 3 corners
     - 8 min
     - 24
   * - sine
     - typical
     - 12 min
     - 12
   * - wakeup
     - 3 corners
     - 12 min
     - 36
   * - powerdown
     - 3 corners and 3 for the planted fault
     - 0.5 min
     - 3
   * - comparator_offset
     - 30 samples at 3 corners
     - 9 s to 12 s
     - 15
   * - comparator_delay, vcm_loop
     - 4
     - under 1 min
     - 2
   * - residue
     - 3 corners
     - 3 min to 4 min
     - 11
   * - pd_pulse
     - typical
     - 4.6 min
     - 5
   * - comparator.toml (DRC, LVS, extraction, delay, rule check, layout fault)
     - once
     - under 1 min
     - 1
   * - model_sndr
     - 20 samples at slow, 70 C, 20 at typical, 20 for the model fault
     - 30 s
     - 30
   * - model_agreement
     - 3 corners
     - 9 min to 10 min
     - 28
   * - logic, flow
     - once each
     - 2 s, 1 min
     - 1

With the extracted comparator a converter run takes about 10 min of CPU.
The clean-clone run of ``.ci/run`` at commit ``edbe786`` took 28 min 54 s
of wall time and 157 min of CPU on 8 cores, while up to four other
simulations shared the machine, against 18.6 min before the comparator was
drawn. The aperture bench (1.7 to 2.5 min a corner) has no row, so signoff
does not run it in CI.

With the model, the controller bench and the flow, the clean-clone run at
commit ``3fc0007`` took 37 min 8 s, over CI's 30-minute aim. Under eight
parallel runs a wakeup run took 21.6 min of CPU and a sine run 21.3 min,
about 1.8 times their time alone. signoff starts the runs in the order of
the rows, the locked rows first, so the 90 offset runs and the 40 model
runs came ahead of model_agreement, whose three converter runs started at
22 min and ended at 32 min, and the planted faults took 4.6 min after
that. The offset search now steps its transients with a 0.1 ns maximum in
place of 0.02 ns. On four samples of that CI run (slow 5 and 23, fast 17,
typical 2) it found the same offsets to the last digit in a third of the
time, and the model's own offset search gains as much. Over all 90 runs a
few samples moved by one step of the search, and the offset row read
3.449, 3.457 and 3.459 mV at typical, slow and fast against 3.453, 3.457
and 3.463 mV before.

The clean-clone run of ``.ci/run`` at commit ``d483a1d`` then took 25 min
5 s of wall time on 8 cores with nothing else running: 21.9 min for the
converter's rows, 2.6 min for its three planted faults, and the rest for
the installs, the tests and the comparator's configuration.

The clean-clone run of ``fa1a3a5`` took 38 min 11 s of wall time on
8 cores and 13100 s of CPU. ``signoff run`` spent 1823 s on the
converter's rows, led by the wake-up bench (about 21 min with eight runs
at once), and 429 s on its planted faults. The run of ``5392038``, before
the controller's reset levels and the pivot settings, took 35 min 34 s on
the same machine and 12232 s of CPU, and that of ``6ccf1c3``, without
``itl1=1000`` as well, 70 min 45 s on an earlier machine, whose wake-up
decks at fast and slow took 36.5 min and 38.2 min when run by hand there
against about 19 min to 22 min on the later one, so most of that
difference was the machine. The converter's configuration doubles every
bench's time-out (``patience = 2``) since then. Without the node shunt the
converter deck at fast took the same CPU as at the chosen setting (601 s
and 599 s), while reltol = 1e-5 took 1.7 times as long on the residue
deck. The clean-clone run of ``8a442a2`` used about 12,100 s of CPU.

CI within 9,000 s of CPU
  A machine may have two cores, where 12,100 s of CPU is about 100 minutes
  against CI's 120, so CI's CPU is held at or below 9,000 s. Every case of
  every bench is kept, and the conversions that tested nothing new were
  removed:

  * The wake-up bench simulated 209 us, four or five conversions after
    each of its four releases. Each release now keeps its first conversion
    and one settled conversion, whose code the first is compared with,
    and PD is held 1 us instead of 4 us before the later releases, since
    the clamp takes VCM within 1 uV of VSS in 0.5 us at typical and slow
    (0.001 mV before each release either way). The deck ends at 114 us.
  * The DC sweep, the agreement bench, the sine and the residue each began
    with a wake-up conversion that nothing judged. The first conversion
    after reset is now judged, with its input applied from the start, so
    the DC sweep and the agreement bench convert 8 times instead of 9, the
    sine 16 instead of 17 (the same 16 phases of one period) and the
    residue once instead of twice.
  * The model's SNDR bench no longer runs the leakage deck, three quarters
    of its CPU (Error and noise model).
  * The power-down bench now also converts once (Power-down current after
    a conversion), which adds about 90 s a run, and its planted fault runs
    on the low-supply row only.

  At typical, one run each on this machine (``signoff sim``, user time):
  the wake-up deck 1583 s before and 919 s after, the residue 222 s and
  116 s, and the converter deck 1135 s (9 conversions) and 1037 s
  (8 conversions) with the machine more loaded for the second. Every
  figure stayed: the DC sweep and sine codes, 3.356 uW, a wake-up of
  6.586 us with VCM errors of -0.256 mV and -0.056 mV at typical and slow,
  and the agreement at typical. The residue, whose conversion now starts
  from reset instead of after a zero-input conversion, moved from -0.0016,
  -0.0043 and 0.0587 LSB to -0.0034, -0.0053 and 0.0540 LSB, and at fast
  one tighter setting (reltol = 1e-5) read 0.0595 LSB, 0.0055 LSB away, a
  thirty-fifth of its margin (``signoff sim`` on a scratch copy of the
  configuration, 200 s against 116 s of CPU).

  The clock-stop deck also converts a zero input before the conversion
  under test. It was left as it is, because its 15 us stop reads 1 LSB
  against a 1 LSB row (drift 1.165 LSB) and the case would start from
  another state, and the make target's sweep of stops would move with it.

  The clean-clone run of ``.ci/run`` at commit ``50b7e6f`` (empty HOME,
  nothing else running) ended green with both configurations at ``SIGNOFF
  PASS`` in 40 min 6 s of wall time on 8 cores, and used 15,026 s of CPU
  (14,953 s user and 73 s system, from ``/usr/bin/time -v`` and the run's
  own ``times``). That is above the 9,000 s, so ``ci_cpu`` stands in
  ``signoff/pending``. The table gives each bench's wall time from
  ``python3 tools/run_times.py build/signoff/sar_adc``, from the creation of
  each run's log to its last file. Each run is one thread, and no more ran
  at once than there are cores, so each is close to its CPU time, with
  about eight at once for most of the run.

  .. list-table:: Run times in the clean-clone CI run of ``50b7e6f``
     :header-rows: 1

     * - Bench
       - Runs
       - Minutes in all
       - Each run at ``42a145f`` (minutes)
     * - wakeup
       - 3
       - 52.9
       - typical 17.5, slow 18.1, fast 17.3
     * - converter
       - 3
       - 50.7
       - typical 16.6, slow 17.6, fast 16.5
     * - model_agreement
       - 3
       - 49.8
       - typical 16.4, slow 17.2, fast 16.2
     * - sine
       - 1
       - 31.3
       - typical 31.3
     * - comparator_offset
       - 90
       - 13.6
       - 0.1 to 0.2 (30 samples at each corner)
     * - powerdown
       - 4
       - 12.2
       - typical 3.0, slow 3.3, fast 2.9, fast at 1.08 V 2.9
     * - model_sndr
       - 40
       - 11.0
       - 0.2 to 0.4 (20 samples at slow, 70 C and 20 at typical)
     * - pd_pulse
       - 1
       - 7.4
       - typical 7.4
     * - residue
       - 3
       - 7.2
       - 2.4 at each corner
     * - clock_stop
       - 1
       - 4.6
       - fast 4.6
     * - flow, comparator_delay, vcm_loop, logic
       - 6
       - 2.0
       - flow 1.5, comparator_delay 0.4, the rest under 0.1
     * - fault cdac_bit6_short (model_sndr)
       - 20
       - 5.4
       - 0.2 to 0.3
     * - fault divider_switch_polarity (powerdown)
       - 1
       - 2.6
       - fast at 1.08 V 2.6
     * - fault bottom_switch_edge (logic)
       - 1
       - 0.0
       -
     * - comparator.toml (delay, rule check, layout fault)
       - 3
       - 0.5
       -

  The runs add up to 251 min (15,050 s) of wall time, a little more than
  the whole run's CPU, since a run's wall time includes its waits.
  The wake-up, DC sweep, agreement and sine decks alone took 185 min
  (11,100 s), more than the 9,000 s by themselves, and every case in them
  is one that a row judges. On this machine a conversion of the whole
  converter costs about 110 s of CPU alone and 140 s with eight runs at
  once. The residue deck of ``8a442a2`` took 222 s of CPU here against
  171 s on the machine of Converged figures, so that machine would run
  the same CI in about 11,500 s, still above the limit.

  Three attempts are recorded. The conversions that tested nothing new
  were removed (above), which took the wake-up deck from 1583 s to 919 s
  and the residue from 222 s to 116 s at typical. The SNDR bench left
  the leakage deck out, which took a model run from 62 s to about 16 s.
  The settings below were tried for a cheaper conversion and none gave
  one. Two further cuts were not taken. The residue could be read from the
  DC sweep's first conversion, the same conversion at -231 LSB, which
  would save the residue bench's 430 s. The wake-up bench could compare
  the first code after its second and fourth releases with the settled
  code of the first and third at the same input, which would save about
  800 s, but those releases would then have no settled conversion of
  their own after them. With both the run would still take about
  13,800 s.

  Settings that left the conversion's cost where it was (the residue deck
  at typical, one conversion, 117 s of CPU alone): a maximum step of
  100 ns instead of 20 ns (1092 s against 1135 s for the converter deck),
  ``trtol=14``, ``maxord=3``, both together, ``itl4=30`` and ``itl4=60``
  (113 s to 124 s), and KLU in place of Sparse on the leakage deck (56 s
  against 50 s). ngspice's accounting put 118 s of the 137 s into loading
  the devices' equations, 28,342 Newton iterations over 9,650 time points,
  with about 250 points after each rising clock edge and 400 after each
  falling one, where the drivers and the comparator switch. Eight of
  these decks at once took 144 s to 152 s each against 117 s alone, and
  four at once 132 s.

  The clean-clone run of ``.ci/run`` at ``dc0bb3e``, the first with the
  drawn arrays, ended green with all three configurations at ``SIGNOFF
  PASS`` in 43 min 55 s of wall time, and used 15,997 s of CPU (15,901 s
  user and 96 s system, ``/usr/bin/time -v``, empty HOME, nothing else
  running). The runs of ``signoff/sar_adc.toml`` add up to 266.7 min, against
  251 min at ``50b7e6f``: wakeup 53.3 min (52.9), converter 51.1 (50.7),
  model_agreement 54.6 (49.8), sine 33.1 (31.3), model_sndr 14.9 (11.0),
  comparator_offset 13.6 (13.6), powerdown 12.7 (12.2), pd_pulse 8.4 (7.4),
  residue 7.7 (7.2), clock_stop 5.2 (4.6), the planted faults 10.1 (8.0)
  and the rest 1.9. The transistor decks simulate the same transistors
  with 1224 unit capacitors in place of 1024 and 132 wiring capacitors,
  and took 1 % to 14 % longer. The model's capacitance deck now runs 22 ac
  analyses instead of 3, which added about 6 s to each model run. The
  extraction itself is cheap: ``signoff/cdac.toml`` ran whole, DRC, LVS,
  extraction, its bench at three corners, the rule check and its layout
  fault, in about 12 s of wall time (DRC 7 s, LVS and extraction 1 s
  each), and the converter's configuration extracts the array once more
  in about as long. The run stays above 9,000 s, so
  ``ci_cpu`` stays in ``signoff/pending``.

  A fourth attempt cut the cost of a conversion itself, in two changes
  that leave the circuit and every case as they were:

  * ngspice drops its truncation-error factor ``trtol`` from 7 to 1
    whenever a deck holds XSPICE devices (its log says "Reducing trtol to
    1 for xspice 'A' devices"), and the controller's bridges and d_cosim
    are such devices. So every converter deck ran at trtol = 1, and the
    ``trtol=14`` tried above never reached the simulator. The control
    variable ``xtrtol`` overrides it, and ``signoff/sar_adc.toml`` now
    sets ``set xtrtol=7``, ngspice's own default, through its ``init``
    lines. The model's decks read the same lines from that file, and
    ``make example`` writes the same line into its ``.spiceinit``.
  * The sampling switches and the drivers of bits 8, 7 and 6 were 8, 4
    and 2 separate instances each, one for every 32 units, 42 switches
    and 42 drivers in all. Each bit now has one instance with that many
    fingers (``n`` in ``bp_switch`` and ``bp_driver``, ``ng`` and the
    widths and junction areas scaled), 20 of each. The fingers have the
    separate instances' width each, so the device model sees the same
    fingers; only their mismatch is drawn once for the bit. No subcircuit
    takes ``m=``: the fingers are the devices' own ``ng`` and width. The
    converter holds 368 sg13_lv devices in place of 522.

  On this machine, one run alone at typical (``signoff sim``, user time):
  the residue deck took 72 s before, 53 s with the fingers and 39 s with
  both; the converter deck 226 s (8 conversions), the sine 462 s
  (16 conversions) and the wake-up deck 335 s (173 us with the duty-cycled
  periods). The residue at -231 LSB, the figure that rests most on a
  fraction of an LSB of charge, read 0.0135 LSB with the fingers at
  trtol = 1 and 0.0110 LSB at 7 at typical, and at fast 0.0293 LSB at 7
  against 0.0372 LSB at trtol = 1 (``signoff sim`` on a scratch copy of
  the configuration with ``set xtrtol=1``, 51 s against 31 s), 0.008 LSB
  apart on a 0.25 LSB row. The DC sweep at typical read the same eight
  exact codes and 3.556 uW against 3.561 uW, the sine the same two misses
  of 1 LSB at ±62.68 LSB, and the clock stop at fast 1 LSB (drift
  0.79 LSB).

  The clean-clone run of ``.ci/run`` at ``42a145f``, with these two changes,
  the duty-cycled periods in the wake-up deck and the PD pin's hold of
  three sampling cycles (Duty-cycled mode), ended green with all three
  configurations at ``SIGNOFF PASS`` in 15 min 55 s of wall time on
  8 cores, and used 5,600 s of CPU (5,519 s user and 81 s system,
  ``/usr/bin/time -v``, empty HOME, nothing else running), against
  15,997 s at ``dc0bb3e``. That is within the 9,000 s, so ``ci_cpu`` left
  ``signoff/pending``. The runs of ``signoff/sar_adc.toml`` add up to
  91.8 min (``python3 tools/run_times.py build/signoff/sar_adc``):

  .. list-table:: Run times in the clean-clone CI runs of ``42a145f`` and ``5903204``
     :header-rows: 1

     * - Bench
       - Runs
       - Minutes at ``42a145f``
       - Minutes at ``5903204``
       - Each run (minutes)
     * - wakeup
       - 3
       - 19.9
       - 32.2
       - typical 6.5, slow 6.9, fast 6.5
     * - model_agreement
       - 3
       - 15.2
       - 26.8
       - typical 5.0, slow 5.3, fast 4.9
     * - converter
       - 3
       - 13.8
       - 21.3
       - typical 4.5, slow 4.9, fast 4.4
     * - model_sndr
       - 40
       - 9.2
       - 13.8
       - 0.1 to 0.3
     * - sine
       - 1
       - 8.2
       - 14.2
       - typical 8.2
     * - comparator_offset
       - 90
       - 8.0
       - 12.1
       - 0.1
     * - flow
       - 1
       - 3.5
       - 1.7
       - 3.5
     * - powerdown
       - 4
       - 3.2
       - 5.6
       - typical 0.7, slow 0.9, fast 0.8, fast at 1.08 V 0.8
     * - pd_pulse
       - 1
       - 2.2
       - 3.7
       - typical 2.2
     * - residue
       - 3
       - 1.8
       - 3.1
       - 0.6 at each corner
     * - clock_stop
       - 1
       - 1.4
       - 2.6
       - fast 1.4
     * - comparator_delay, vcm_loop, logic
       - 5
       - 0.4
       - 0.7
       -
     * - fault cdac_ladder_swap (model_sndr)
       - 20
       - 4.1
       - 6.5
       - 0.1 to 0.3
     * - fault divider_switch_polarity (powerdown)
       - 1
       - 0.7
       - 1.2
       - fast at 1.08 V 0.7
     * - fault bottom_switch_edge (logic)
       - 1
       - 0.2
       - 0.2
       -

  The wake-up deck simulates 171 us now, 57 us more than before, and is
  still the longest. At fast the residue read 0.0311 LSB in that run and
  0.0363 LSB at ``xtrtol=1`` on a scratch copy of the configuration, the
  same design, 0.005 LSB apart.

  The clean-clone run of ``.ci/run`` at ``5903204`` (the design of
  ``42a145f``, two mends whose only moved figures are the flow's slacks,
  and datasheet text) ended green with all three configurations at
  ``SIGNOFF PASS``, but used 8,807 s of CPU (8,691 s user and 116 s system)
  in 26 min 43 s, within the 9,000 s by 2 %. Its simulation runs took 1.5
  to 1.9 times as long as in the run of ``42a145f`` (table above; at
  typical, slow and fast: wakeup 10.5, 11.5 and 10.2 min, converter 7.2,
  7.6 and 6.6 min, 145.8 min in all against 91.8), and the flow half as
  long. The residue deck at typical, run alone on the idle machine after
  it, took 1.1 min against 0.6 min in the run of ``42a145f`` and read the
  same 0.0134 LSB, so a thread of this machine ran about 1.8 times slower
  that day. On such a machine CI has almost no room left under the 9,000 s.

Comparator offset over 300 samples
----------------------------------

The comparator_offset bench ran once outside CI with 300 fixed-seed
mismatch samples at slow and at fast
(``signoff sim signoff/sar_adc.toml comparator_offset --corner slow
--samples 300``, and the same at fast). The sigma was 1.58 mV at slow and
1.62 mV at fast, and the absolute mean plus 3 sigma 4.78 mV and 4.91 mV, against 4.96 mV
and 5.21 mV from the 30 samples of CI. The 30-sample figure is therefore
not reading low. These runs were made on the first cut's comparator.

Offset terms of the comparator
------------------------------

``make latch-terms`` runs comparator_offset with 30 fixed-seed samples at
every corner on a copy of the schematic whose four latch devices carry
``mm_ok=0``, which turns their mismatch off. Against the same samples with
every device mismatched, the latch's term follows as the root of the
difference of the squares.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma, every device
     - Sigma, latch exact
     - Latch term
   * - typical
     - 1.65 mV
     - 1.56 mV
     - 0.54 mV
   * - slow
     - 1.61 mV
     - 1.54 mV
     - 0.47 mV
   * - fast
     - 1.72 mV
     - 1.59 mV
     - 0.66 mV

The sigmas with every device mismatched come from
``signoff sim signoff/sar_adc.toml comparator_offset --samples 30`` on the
schematic of the self-timed comparator. The latch stays within the 1.0 mV
that the offset budget gives it, and the input pair and the rest take the
other 1.5 mV or so, close to the 1.38 mV that the pair alone should give.

Offset of the extracted comparator
----------------------------------

On the extracted comparator CI reads an offset sigma of 1.08 mV over the
30 fixed-seed samples at typical (3.45 mV for the absolute mean plus 3
sigma), against 1.65 mV on the schematic, although the input pair alone
should give 1.38 mV in both views. A hand run with 100 samples gave 1.26 mV
(``signoff sim signoff/sar_adc.toml comparator_offset --corner typical
--samples 100``). Scratch runs outside the project traced it to the seeds.
Every finger of the extracted pair draws its own mismatch with the kit's
sigma, and the offset follows the drawn threshold difference of the pair
with a slope of 1.00 in both views, with the latch referred the same way.
A seed puts the pair at a different place in the random stream in the two
netlists, and seeds 1 to 30 happen to draw a small pair mismatch in the
extracted one (1.09 mV of drawn pair sigma) and a large one in the
schematic (1.58 mV). The same bench on seeds 101 to 200 gave 1.43 mV
extracted and 1.39 mV schematic, and the draws of seeds 1 to 1000 put the
comparator's sigma near 1.45 mV. Read the 30-sample row figure as about
20 % low. The absolute mean plus 3 sigma would then be near 4.4 mV, still
far inside the 12 mV limit.

Mismatch on the whole converter
-------------------------------

``make mismatch`` runs the converter's DC sweep at typical with three
fixed-seed mismatch samples, capacitor units and comparator together. Every
code of every sample was exact (0 LSB), and the analog power ranged from
3.31 uW to 3.40 uW. This run used the extracted comparator as drawn before
its clock-inverter pmos was lengthened.

Crossings
---------

``make crossings`` runs each block's shortest bench once, outside CI, at
the crossings that the specification's ranges allow, with the comparator
extracted and every other block as schematic. It writes its own
configuration (``build/corner_runs/crossings.toml``, generated by
``tools/corner_runs.py`` from the converter's) with these corners and the
locked rows of those benches, and runs
``signoff sim build/corner_runs/crossings.toml comparator_delay
comparator_offset vcm_loop vcm_start switch_settle powerdown``. The cdac
bench is left out, because it has no supply and signoff refuses a deck
that ignores the corner's {vdd}. Its capacitances depend only on the
passives, which the converter at the corners covers.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Offset, abs(mean) + 3 sigma
     - Decision at 2 mV
     - Phase margin
     - VCM error at 3 us
     - bit-8 sampling tau
     - Power-down current
   * - ss, 0 C, 1.32 V, wcs
     - 3.44 mV
     - 3.21 ns
     - 74.9 deg
     - -1.74 mV
     - 0.83 ns
     - 0.40 nA
   * - ff, 70 C, 1.08 V, bcs
     - 3.53 mV
     - 2.88 ns
     - 74.9 deg
     - -2.39 mV
     - 0.53 ns
     - 27.0 nA
   * - ss, 70 C, 1.08 V, wcs
     - 3.50 mV
     - 4.58 ns
     - 78.4 deg
     - -6.16 mV
     - 2.01 ns
     - 1.57 nA
   * - tt, 27 C, 1.2 V, wcs
     - 3.46 mV
     - 2.95 ns
     - 75.7 deg
     - -2.98 mV
     - 0.75 ns
     - 0.70 nA
   * - tt, 27 C, 1.2 V, bcs
     - 3.46 mV
     - 2.95 ns
     - 73.9 deg
     - -1.35 mV
     - 0.64 ns
     - 0.70 nA
   * - ss, 0 C, 1.08 V, bcs
     - 3.48 mV
     - 4.67 ns
     - 76.1 deg
     - -1.25 mV
     - 3.56 ns
     - 0.16 nA
   * - ff, 70 C, 1.32 V, wcs
     - 3.47 mV
     - 2.26 ns
     - 74.7 deg
     - -2.66 mV
     - 0.34 ns
     - 9.96 nA

The limits are 12 mV, 20 ns, 60 deg, 50 nA, and the plan's 20 mV of VCM
error and 5 ns of sampling time constant. The offset has 30 fixed-seed
samples at each crossing. The power-down column comes from a second run of
the same configuration after the fix below
(``signoff sim build/corner_runs/crossings.toml powerdown``). The first
run gave 68.1 nA at ff, 70 C, 1.08 V, above the 50 nA limit.

The converter's DC sweep at the crossing likeliest to hurt it, ff, 70 C,
1.08 V, read every code exact (0 LSB) with 4.06 uW of analog power
(``python3 tools/corner_runs.py converter-crossing``).

Power-down current at low supply and fast
  The first crossings run drew 68.1 nA in power-down at ff, 70 C, 1.08 V,
  60 nA of it from VREF, against 13.3 nA at 1.32 V. In power-down every
  driver holds its plate at VSS, so its input pmos is off with its gate at
  the supply and its source on VREF, only 80 mV apart at 1.08 V. A 6u/0.13u
  pmos there leaks 1.5 nA at ff and 70 C (0.39 nA at 1.32 V), and there are
  42 drivers. The controller now also turns off each driver's enable pmos
  in power-down, so two off pmos are stacked: 27.0 nA at that crossing,
  9.96 nA at ff, 70 C, 1.32 V and 0.70 nA at typical. The crossing is kept
  as the project's own row ``powerdown_current_low_supply``. A 0.3 um long
  input pmos would leak 0.16 nA but needs 2.7 times the width for the same
  pull-up, which the comparator's kick is sensitive to, so it was not taken.

Aperture delay
--------------

The codes follow the input as it was a short time before the top switches
open, because the array's charging current flows through the top switch
and the sampling path. The aperture bench measures that delay on the
schematic core with the extracted comparator. It compares the charge that
each side samples from a 0.1 V/us ramp with the charge from a DC input at
the same level, at 0.1, 0.5 and 0.9 V on VINP
(``signoff sim signoff/sar_adc.toml aperture --corner CORNER``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Differential delay
     - Spread over the levels
     - p side
     - n side
   * - typical
     - 16.6 ns
     - 0.6 ns
     - 16.6 ns
     - 16.5 ns
   * - slow
     - 112.5 ns
     - 3.3 ns
     - 109.6 ns
     - 115.4 ns
   * - fast
     - 6.3 ns
     - 0.1 ns
     - 7.2 ns
     - 5.4 ns

The top switch carries about 97 % of the delay. Just before the instant,
the ramping top plates sit 1.5 mV from Vcm at typical and about 10 mV at
slow, which is 14 kohm and 91 to 97 kohm of on-resistance. At slow the
resistance depends on whether the top plate sits above or below Vcm, so
the two sides differ by 6 ns, but they move in opposite directions and the
differential input, which the comparator sees, lags by their mean. At fast
the last pair of frames reads a common-mode shift of 0.4 mV on both top
plates, which appears as 4.4 ns of spread between the sides and cancels in
the differential. A fixed delay costs no SNDR. The differential spread of
3.3 ns at slow is about 0.03 LSB at the steepest point of a -1 dBFS
6.25 kHz sine (an estimate, not a run).

Power-down current after a conversion
-------------------------------------

The power-down bench first measured only a macro that had never woken. A
deck that powered the macro down after a conversion read more at slow,
0.48 nA from 1.5 us to 4 us after PD rose against 0.09 nA, with the VREF
share still falling 5 us later. Hand decks split VREF and AVDD into each
block's branches with 0 V sources (``signoff sim`` decks of the power-down
bench, copied, at every corner and at ff, 70 C, 1.08 V) and found the
carrier.

Each bottom-plate driver has a node between its two pull-up pmos. When PD
rises every driver input goes high, and on the drivers whose plate was at
VREF the input pmos' channel charge and the input edge push that node
0.15 V to 0.23 V above VREF (0.05 V at ff, 70 C, 1.08 V). For every bit
exactly one side sits at VREF, so this happens on 20 drivers whatever the
code. The node holds about 10 fF, half of it junction to the VREF n-well,
and it leaks back only through the off pmos. Its subthreshold current
falls exponentially with the node's voltage, so the node decays
logarithmically and the extra VREF current falls as a / (t + t0) with no
single time constant. The VCM generator's tail node, left at 0.84 V to
0.94 V, carries 5 % to 10 % of the excess from AVDD in the same way.

.. list-table:: Extra power-down current after a conversion (schematic, extracted comparator)
   :header-rows: 1

   * - Corner
     - a
     - t0
     - 2 us after PD
     - 10 us
     - 20 us
   * - typical
     - 1.05 nA us
     - 0.05 us
     - 0.52 nA
     - 0.10 nA
     - 0.05 nA
   * - slow
     - 1.28 nA us
     - 0.68 us
     - 0.47 nA
     - 0.12 nA
     - 0.06 nA

At fast the excess is 0.06 nA by 10 us. At ff, 70 C, 1.08 V the nodes that
sat low charge up within 6 us to 8 us, and the total first dips 1.2 nA
below the reset figure and is back within 0.1 nA by 5 us. At fast the
comparator's AVDD current also creeps up by about 0.1 nA over 50 us
(1 % of the figure), which was not traced to a node.

The powerdown bench now measures both states in one run. PD is high from
reset and ``idd_reset_na`` is averaged over 1 us to 3 us, where the
current is already flat because the operating point is the power-down
state. PD is then released, the controller converts once, and PD rises in
cycle 1 after the first VALID. ``idd_after_na`` is averaged from 10 us to
20 us after PD rises, where the average lies less than 0.1 nA above the
value it falls toward at every corner, and the rows read the larger of the
two as ``idd_na``. The step went from 5 ns to 20 ns, which moved the reset
figure by at most 1.5 % (0.0874 nA to 0.0860 nA at slow). A run takes
about 150 s of CPU against 60 s before, so the divider fault, which fails
every power-down row, is now planted on the low-supply row alone, one run
instead of three.

.. list-table:: Power-down current, AVDD and VREF, one run each (schematic, extracted comparator)
   :header-rows: 1

   * - Corner
     - From reset
     - 10 us to 20 us after a conversion
   * - typical
     - 0.642 nA
     - 0.711 nA
   * - slow
     - 0.086 nA
     - 0.172 nA
   * - fast
     - 9.82 nA
     - 9.88 nA
   * - ff, 70 C, 1.08 V
     - 26.90 nA
     - 26.86 nA

(``signoff sim signoff/sar_adc.toml powerdown --corner CORNER``, with
``--at vdd=1.08`` for the last line.) With the divider fault planted in a
copy the bench read 446 nA at typical.

The VCM generator's rhigh in power-down
---------------------------------------

With PD high the operating point at ss, 1.08 V, 0 C once printed "V(i1,c)
voltage is greater than specified by vmax" for the VCM generator's rhigh
resistors. The kit's rhigh is r3_cmc, whose c terminal is the body (VSS
here) and whose i1 and i2 are the ends behind the end resistances. The
warning fires when an end lies further than vmax from the body, and the
kit's model card leaves vmax at the Verilog-A default of 9.9e9 V. Every
instance printed one line for each end, and every line came before
"Starting dynamic gmin stepping": a failed first Newton solve passed
through an iterate beyond 9.9e9 V, and gmin stepping then converged.
Whether it prints depends on the deck's first iterates, so the old bench
printed six lines at typical and none at slow, and a deck with the
schematic comparator at slow printed six.

.. list-table:: Resistor ends in power-down, block operating points
   :header-rows: 1

   * - Corner
     - rtop (divhigh, mid)
     - rbottom (mid, VSS)
     - rbias (bias, biaslow)
   * - slow
     - 0.62 uV, 0.32 uV
     - 0.32 uV, 0 V
     - 1.0800 V, 1.0800 V
   * - typical
     - 2.9 uV, 1.5 uV
     - 1.5 uV, 0 V
     - 1.2000 V, 1.1999 V
   * - fast
     - 17 uV, 8.7 uV
     - 8.7 uV, 0 V
     - 1.3200 V, 1.3197 V
   * - ff, 70 C, 1.08 V
     - 0.55 mV, 0.28 mV
     - 0.28 mV, 0 V
     - 1.0800 V, 1.0797 V

The largest end-to-body voltage in power-down is rbias at AVDD, with no
current in it. A scratch copy of the kit's model folder with vmax set to
1.0 V warned on rbias alone, and with 1.4 V warned on nothing. The
SG13G2 process specification (Rhigh section) gives no voltage rating for
rhigh, only a current density of at most 0.6 mA/um, against 1.6 uA/um in
rbias in operation. The bias is therefore left as it is.

Capacitor arrays
----------------

Each side's array is the cell ``cdac``, drawn by ``layout/cdac.py`` from
the placement in ``tools/gen_cdac.py``. The same placement writes the
schematic, so the netlist and the layout give every unit the same group,
and each unit is named by its column and row (``XCB8_C1R1``). The 512
active units stand in 32 columns of 16, inside a ring of 100 dummy units,
612 cap_cmim units of 1.14 um x 1.145 um in all.

Every unit has its own Metal5 lower plate, 0.6 um round its MIM (MIM.c),
and the plates keep 0.24 um between them (Mn.e), so the pitch is 2.58 um
across and 2.585 um along a column. One TopMetal1 sheet covers the array
and its ring and is the top plate. Each unit reaches its group's line with
two stacked vias to Metal3. The lines run down under the plates, one in an
outer column and up to five in a centre column, and never under a gap
between columns. A VSS strip on Metal4 under every gap between rows
screens the lines there, so the top plate sees only the lower plates. The
lines end on Metal2 buses below the ring, and one line of each group goes
on to the cell's lower edge as its pin on Metal3. A P+ substrate tie runs
beside the ring's left and right sides and is tied to it. The top plate's pin is on
the sheet at the inner side, towards the comparator.

The array is 89.54 um x 52.12 um (4667 um2). Two arrays and the comparator
add up to 9892 um2 of drawn blocks, before the switches, drivers, VCM
generator and the assembly's routing.

.. figure:: cdac_layout.png

   One side's array, drawn by ``layout/cdac.py`` (``make layout-png``)

Placement
~~~~~~~~~

Bits 8 to 5 take whole columns, set by each column's distance d from the
two centre columns: odd d for bit 8, d of 2, 6, 10 and 14 for bit 7, 4 and
12 for bit 6, and 8 for bit 5. Every group then has its columns at a mean
distance of 8 on each side, and each of its columns spans every row, so
bits 8 to 5 are in common-centroid order on both axes. Bits 4 to 0 and the
dummy unit share the two centre columns: the four units next to the middle
hold bit 1 on one diagonal and bit 0 and the dummy unit on the other, then
come bit 2, bit 3 and bit 4 outward in rows mirrored about the middle.
``python3 tools/gen_cdac.py --placement`` prints the array (top row
first, ``.`` a ring dummy, ``D`` the dummy unit):

.. code-block:: text

   . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . .
   . 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8 4 4 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8 .
   . 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8 4 4 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8 .
   . 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8 4 4 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8 .
   . 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8 4 4 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8 .
   . 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8 3 3 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8 .
   . 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8 3 3 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8 .
   . 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8 2 2 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8 .
   . 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8 1 D 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8 .
   . 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8 0 1 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8 .
   . 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8 2 2 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8 .
   . 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8 3 3 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8 .
   . 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8 3 3 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8 .
   . 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8 4 4 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8 .
   . 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8 4 4 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8 .
   . 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8 4 4 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8 .
   . 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8 4 4 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8 .
   . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . .

Bits 8 to 1 have their centroid exactly at the array's centre. Bit 0 and
the dummy unit sit half a pitch from it on each axis.

The ring's dummies
~~~~~~~~~~~~~~~~~~

Each dummy's top plate is on TOP, under the same sheet, and its lower plate
is on VSS. With the top plate on TOP every active unit, the outer ones
included, has the same top-plate surroundings as its inner neighbours: the
sheet above, MIMs on every side and lower plates 0.24 um away. The lower
plates on VSS sample no input and hold no trial, so the ring adds a fixed
capacitance to the top plate and moves no charge onto it during a
conversion. That capacitance, 214 fF at typical, scales the input and the
DAC alike and leaves the codes where they are, but it divides the
differential step that reaches the comparator. Together with the wiring
it raises each top plate's other load in the model from 90 fF to 337 fF
(slow, 70 C, mismatch sample 1, ``make model-records``), and the
comparator's noise and offset, referred to the input, grow by 17 %.

Extraction
~~~~~~~~~~

Magic extracts capacitance only. The netlist keeps one cap_cmim device for
each of the 612 units, with no ``m`` and none merged, and adds 66 wiring
capacitors between the nets. The wiring is the same at every corner. Its
couplings to the top plate, and each group's weight error from
``benches/cdac.sp`` (``signoff run signoff/cdac.toml``), at typical:

.. list-table:: Top-plate couplings of the extracted array
   :header-rows: 1

   * - Net
     - Units
     - Wiring to TOP
     - A unit
     - Weight error
   * - B8
     - 256
     - 59.38 fF
     - 0.2320 fF
     - -0.019 LSB
   * - B7
     - 128
     - 29.72 fF
     - 0.2322 fF
     - +0.003 LSB
   * - B6
     - 64
     - 14.89 fF
     - 0.2327 fF
     - +0.014 LSB
   * - B5
     - 32
     - 7.47 fF
     - 0.2333 fF
     - +0.016 LSB
   * - B4
     - 16
     - 3.71 fF
     - 0.2318 fF
     - -0.003 LSB
   * - B3
     - 8
     - 1.83 fF
     - 0.2282 fF
     - -0.013 LSB
   * - B2
     - 4
     - 0.92 fF
     - 0.2290 fF
     - -0.005 LSB
   * - B1
     - 2
     - 0.46 fF
     - 0.2307 fF
     - -0.001 LSB
   * - B0
     - 1
     - 0.24 fF
     - 0.2422 fF
     - +0.004 LSB
   * - BD
     - 1
     - 0.24 fF
     - 0.2445 fF
     - +0.005 LSB
   * - VSS
     - 100
     - 43.39 fF
     -
     -

The wiring to the top plate is each lower plate's fringe to the sheet,
about 0.23 fF a unit beside the MIM's 2.14 fF, so a unit weighs 2.373 fF
at typical and the array 1214.92 fF against 1096.06 fF in the schematic.
Because it is nearly the same for every unit, the worst group is 0.019 LSB
off its binary weight at typical, 0.018 LSB at slow and 0.021 LSB at
fast (row ``bit_weight_error``, the project's own limit of 0.05 LSB). The
array's own gain from the lower plates to the top plate is 0.825 at
typical, 0.826 at slow and 0.824 at fast (0.837 for the schematic with
its ring). The top plate's capacitance to VSS is the ring's 214 fF and
43.4 fF of wiring.

The largest couplings lie between the buses and to VSS: B7 to B8
158.8 fF, B6 to B8 73.8 fF, B5 to B8 37.0 fF, B3 to B4 19.2 fF, and B8 to
VSS 169.7 fF, mostly side walls of neighbouring lower plates and the VSS
strips under the row gaps. A bus that couples to another bus or to VSS
loads its switch and driver but moves no charge onto the top plate, so it
changes no weight. These loads replace the estimate of 5 fF and 0.25 fF a
unit that sar_core carried for the wiring inside the array. sar_core keeps
5 fF on each bottom-plate net for the route from the array's edge to its
switches and drivers, and 10 fF on each top plate for the route to the
comparator and top switch, which are not drawn yet.

One device for each unit
~~~~~~~~~~~~~~~~~~~~~~~~

The cdac bench ran with three fixed-seed mismatch samples at typical on
both views (``signoff sim signoff/cdac.toml cdac --corner typical
--samples 3`` on the extracted array, and the same on a scratch copy of
the configuration without the layout key). Each group's sigma over the
three samples:

.. list-table:: Spread of each group's capacitance, three samples at typical
   :header-rows: 1

   * - Group
     - Schematic
     - Extracted
     - Expected, 0.875 % a unit
   * - B8
     - 0.360 fF
     - 0.201 fF
     - 0.300 fF
   * - B7
     - 0.092 fF
     - 0.221 fF
     - 0.212 fF
   * - B6
     - 0.375 fF
     - 0.201 fF
     - 0.150 fF
   * - B5
     - 0.018 fF
     - 0.069 fF
     - 0.106 fF
   * - B4
     - 0.112 fF
     - 0.065 fF
     - 0.075 fF
   * - B3
     - 0.018 fF
     - 0.091 fF
     - 0.053 fF
   * - B2
     - 0.020 fF
     - 0.052 fF
     - 0.037 fF
   * - B1
     - 0.013 fF
     - 0.012 fF
     - 0.026 fF
   * - B0
     - 0.020 fF
     - 0.023 fF
     - 0.019 fF
   * - BD
     - 0.020 fF
     - 0.005 fF
     - 0.019 fF

Three samples give a sigma only to within a factor of about two, and both
views scatter about the expected figure by that much. A group whose units
shared one draw would spread by the group's size times the unit's 0.019 fF,
4.8 fF for bit 8, which neither view shows.

What the drawn arrays changed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table sets the figures that the arrays move against those of the
schematic arrays, which had no ring and an estimated 40 fF of top-plate
wiring. The schematic column comes from the clean-clone CI run of
``50b7e6f`` and from ``make model-records`` at ``fa1a3a5``, the extracted
column from the clean-clone CI run of ``dc0bb3e`` and from ``make
model-records`` at ``dc0bb3e``. The model's mismatch samples of the two
netlists are different draws, because ngspice draws the kit's mismatch in
device order and the units are in a new order.

.. list-table:: Figures with the schematic and with the extracted arrays
   :header-rows: 1

   * - Figure
     - Schematic arrays
     - Extracted arrays
   * - a unit of weight, typical (cdac bench)
     - 2.141 fF
     - 2.373 fF
   * - worst group's weight error, typical (cdac bench)
     - 0 LSB
     - 0.019 LSB (bit 8)
   * - array's own gain to its top plate, typical (cdac bench)
     - 1 (no ring)
     - 0.825
   * - top-plate load beside the groups, slow, 70 C, sample 1 (model)
     - 90.4 fF
     - 337.2 fF
   * - share of a plate's step that reaches the comparator, same run
     - 0.930
     - 0.796
   * - SNDR, worst of 20 samples, slow, 70 C (model)
     - 54.27 dB
     - 54.46 dB
   * - SNDR, worst of 20 samples, typical (model)
     - 54.28 dB
     - 54.43 dB
   * - SNDR over 0.56 kHz to 49.8 kHz, sample 1, slow, 70 C (model)
     - 54.82 dB to 54.86 dB
     - 54.78 dB to 54.81 dB
   * - SNDR with 0.4, 0.7 and 1.0 mV rms of comparator noise, same sample
     - 54.36, 53.28 and 52.06 dB
     - 54.14, 52.81 and 51.29 dB
   * - largest DNL, samples 1 and 2, slow, 70 C (model)
     - 0.080 and 0.159 LSB
     - 0.102 and 0.179 LSB
   * - largest INL, same samples (model)
     - 0.083 and 0.098 LSB
     - 0.070 and 0.137 LSB
   * - DC sweep code error, typical, slow, fast
     - 0, 0 and 0 LSB
     - 0, 0 and 0 LSB
   * - residue at -231 LSB, typical, slow, fast
     - -0.003, -0.005 and 0.054 LSB
     - 0.013, -0.009 and 0.036 LSB
   * - analog power, typical
     - 3.356 uW
     - 3.561 uW

The ring's capacitance on the top plates costs the SNDR through the
comparator's noise and kT/C only. Without mismatch at typical the model
read 55.03 dB without its noise draws and 54.835 dB with them
(``signoff sim signoff/sar_adc.toml model_sndr --corner typical
--samples 0``), so the noise costs about 0.2 dB, against about 0.15 dB
with the schematic arrays. The codes do not move, because the ring scales
the input and the DAC alike.
The analog power rose with the bottom-plate wiring that the drivers now
charge from VREF.

The figures that rest on a fraction of an LSB of charge were run once more
at fast at one tighter setting, reltol = 1e-5, on a scratch copy of the
configuration (``signoff sim`` of the residue and agreement benches at
``dc0bb3e``). The residue read 0.0388 LSB against 0.0359 LSB, 0.003 LSB
away, a seventieth of its margin, in 3.4 min against 2.5 min. The
agreement bench again read 0 LSB with no point differing, in 27.7 min
against 17.7 min.

Cost in CI
~~~~~~~~~~

``signoff run signoff/cdac.toml`` took 12 s of wall time and 23 s of CPU:
DRC 8 s, LVS and the extraction 1 s each, and the bench at three corners
with the rule check and the planted fault the rest. The converter's
configuration extracts the array once more, in about the same time.

Error and noise model
---------------------

The model in ``model/`` converts with the charge equations of the two
arrays and the controller's search, bit 0 included. Each run of a model
bench takes its parameters from three block decks that it runs itself
through signoff's header and netlist, at the corner, temperature and
mismatch sample that signoff sets:

* ``benches/model/caps.sp`` drives one bit group of both arrays at a time
  from its own ac source, with the top plates at ac ground, and reads the
  group's capacitance from the current into its top plate, so a bus's
  wiring to VSS or to another bus is not counted as weight. Each unit keeps
  its own mismatch draw. A second ac run reads each top plate's whole load
  with the open top switch and the comparator in reset. The loads beyond
  the groups (the ring's dummies and the array's wiring to VSS, about
  260 fF a side, and about 50 fF of switch and comparator) and the
  estimated route of ``sar_core`` to the comparator (10 fF) form the
  parasitic.
* ``benches/comparator_offset.sp``, the offset row's own search, gives the
  offset of the same sample.
* ``benches/model/noise.sp`` gives the comparator noise. This is an
  estimate, since ngspice has no periodic noise analysis.
* ``benches/model/leakage.sp`` runs the converter's own top-plate netlist:
  both arrays, both top switches, the comparator and sar_core's wire loads
  on those nets, which ``model/blocks.py`` copies from sar_core into the
  run folder. Bench sources stand for the drivers (about 1.2 kohm each).
  Six conversion frames of 12 cycles run in one transient, so the
  comparator's tail carries each frame's level into the next as in the
  converter. The plates are sampled, the top switches open, and the
  bottom plates take a bit-8 trial that lands the p plate at 0, ±0.23 and
  ±0.46 V from Vcm and the n plate opposite. The trial is held while the
  comparator decides nine times, and each plate's drift between the
  decisions of cycles 4 and 11, times its total capacitance, is its charge
  a cycle. The model adds that charge, interpolated at each trial's
  top-plate voltage, for every cycle from the sampling instant to the last
  decision. A sixth frame holds the comparator clock and prints the charge
  a microsecond. The step at a conversion's first decision depends on the
  conversion before, is common to both plates within 0.12 mV, and is
  printed but not applied.

kT/C is drawn on each top plate from its total capacitance at the run's
temperature, once a conversion, and the comparator noise once a decision.
The draws are seeded from the mismatch sample.

The comparator cannot be run through ``.noise`` whole. With CLK high its
operating point resolves to the reset state, because the self-timed reset
clears RUN as soon as either side has decided. The noise deck therefore
first runs one decision at Vcm in a transient and takes the integration
window, from the tail's clock edge until the drains have fallen by 0.4 V,
where the latch's nmos take over. It then copies the input devices from
the netlist (the extracted fingers, or the schematic pair) into a
subcircuit, holds their gates, sources and drains at the transient's values
at five times across the window, and runs ``.noise`` at each with the drain
currents read through noiseless transresistances. The pair's output noise
power and its gain are averaged over the five times, as the integration
sums both, and only then referred to the input. The first cut took one
time, halfway through the window, and read about 17 % low in rms at slow,
70 C, because the pair is off for the first 40 % of the window and its gain
rises through it (M3 of the review table). The input-referred density is
weighted with sinc squared of the window, the response of an integrator
that runs for that window, so the noise bandwidth is one over twice the
window for white noise. Flicker slower than one 4096-sample record (24 Hz)
looks like offset within a record and is left out. The
latch's own noise comes after the pair's gain of about ten and is not
included. The same deck checks that the kit's poly resistors make noise. A
10 um rhigh fed by an ac current must show its 4kTR, and every run so far
read 1.000 of it.

At slow, 70 C, mismatch sample 1, the model read extracted arrays of
1315.52 fF and 1315.02 fF, loads of 337.2 fF and 337.6 fF, an offset of
-0.447 mV, a comparator noise of 0.174 mV rms over a 1.56 ns window and
kT/C of 0.054 mV rms a side (``make model-records`` at ``dc0bb3e``). The
schematic arrays had read 1196.57 fF and 1196.76 fF with loads of 90.4 fF
and 90.1 fF. Without mismatch the window
is 0.94 ns at typical, 1.59 ns at slow and 0.65 ns at fast, and the noise
0.168 mV, 0.140 mV and 0.204 mV rms. The plan's budget is 0.4 mV.

.. list-table:: SNDR of the model, -1 dBFS, 4096 samples, 257 cycles
   :header-rows: 1

   * - Run
     - Samples
     - SNDR
   * - slow, 70 C (row ``sndr``)
     - 20
     - 54.46 dB to 54.82 dB
   * - typical, 27 C (row ``sndr_typical``)
     - 20
     - 54.43 dB to 54.83 dB

Both come from the clean-clone CI run at commit ``dc0bb3e``, on the
extracted arrays. The worst sample at slow is 4.5 dB above the 50 dB
limit. Without the noise draws the same parameters gave 54.63 dB to
54.98 dB at slow, 70 C, and an ideal 9-bit converter gives 54.94 dB at
-1 dBFS, so the noise costs about 0.2 dB. With the schematic arrays the
clean-clone CI run of ``d483a1d`` gave 54.26 dB to 54.87 dB on both rows,
from other mismatch draws.

The SNDR bench leaves out the top-plate leakage and does not simulate its
deck, which took three quarters of each run's CPU (48 s of 62 s at slow,
70 C). The agreement and records benches keep it. Replayed from the block
decks of eight mismatch samples at slow, 70 C and four at typical, with
the same noise draws, the SNDR with and without the leakage differed by
-0.006 dB to +0.009 dB at slow, 70 C and by -0.010 dB to +0.017 dB at
typical (``signoff sim`` of a scratch bench that ran the block decks of
``model.blocks.parameters``, then the model on their logs).

The make target ``model-records`` writes the records that CI does not run.
At ``dc0bb3e``, on the extracted arrays at slow, 70 C, the largest DNL was
0.102 LSB on mismatch sample 1 and 0.179 LSB on sample 2, and the largest
INL 0.070 LSB and 0.137 LSB. On sample 1 the SNDR stayed between 54.78 dB
and 54.81 dB from 0.56 kHz to 49.8 kHz. That flatness is a property of the
model, which has no tracking, aperture or settling terms; the transistor
runs of Aperture delay cover those. With the comparator noise raised to
0.4 mV, 0.7 mV and 1.0 mV rms the SNDR read 54.14 dB, 52.81 dB and
51.29 dB on sample 1, so the 50 dB row holds even at 2.5 times the plan's
noise budget. The schematic arrays had given 54.36 dB, 53.28 dB and
52.06 dB there, because the ring's load on the top plates raises the
comparator's noise referred to the input.

The model fault ``cdac_ladder_swap`` swaps two return lines of the
generator's column ladder, so that bit 5 takes the columns of bit 6 and
bit 6 the column of bit 5 (64 and 32 units), in the netlist and in the
drawn array alike. LVS still matches and the model reads the wrong groups
from the extracted arrays. In the clean-clone CI run of ``dc0bb3e`` its
20 samples at slow, 70 C gave 21.08 dB to 21.11 dB, so the sndr row
failed as it must. Before the arrays were drawn
the fault took four units out of bit 6 in the schematic netlist, which the
benches no longer simulate.

Simulator setting and the top plates' charge
--------------------------------------------

Every figure that rests on a fraction of an LSB of charge (the residue, the
DC sweep's and the agreement bench's codes, the model's leakage deck and
the clock-stop code) is taken at ``method=gear reltol=1e-4 rshunt=1e13``,
the ``[spice]`` options of both configurations. The runs below chose it.
Each is a hand run of a copy of the deck that ``signoff sim
signoff/sar_adc.toml residue --corner fast`` wrote (ff, 1.32 V, 70 C, a
wake-up conversion and one at -231 LSB), with only the options changed,
unless a signoff command is named. CPU times are for one thread on a loaded
machine.

Tolerance
  With the shunt at 1e12, the extracted comparator's residue did not move
  with the tolerance, while the schematic comparator's did at 1e-6, as the
  review found (G1).

  .. list-table::
     :header-rows: 1

     * - Options (gear)
       - Extracted comparator
       - CPU
       - Schematic comparator
     * - reltol=1e-4 rshunt=1e12
       - 0.198 LSB
       - 179 s
       - 0.216 LSB
     * - reltol=1e-5 rshunt=1e12
       - 0.198 LSB
       - 412 s
       - 0.219 LSB
     * - reltol=1e-6 rshunt=1e12
       - 0.197 LSB
       - 702 s
       - 0.350 LSB (code 25)
     * - reltol=1e-4 chgtol=1e-16, and chgtol=1e-18
       - 0.198 LSB and 0.197 LSB
       - 342 s and 554 s
       -
     * - reltol=1e-4 trtol=1
       - 0.198 LSB
       - 183 s
       -

  The schematic comparator's extra loss at 1e-6 falls in the bit-8 and
  bit-7 cycles (implied input -230.79 LSB at bit 7 against -230.87 LSB at
  1e-5). The sign-off simulates the extracted netlist, whose figure stayed
  within 0.001 LSB from 1e-4 to 1e-6.

Operating point
  At reltol = 1e-5 the converter deck with the extracted comparator found
  no operating point: gmin and source stepping failed, the transient
  fallback ran 42 times, and ngspice stopped with "Too many
  analog/event-driven solution alternations" after 768 s. The comparator's
  SR latch solves near its metastable middle (0.68 V on both outputs at the
  operating point), so the decision that the controller reads flips
  between the analog and logic solutions. ``benches/include/controls.spice``
  and the clock-stop deck now start the latch low with a ``.nodeset``. With
  it the operating point converged at 1e-5 and 1e-6 with the 1e12 shunt,
  and at the chosen setting at slow and fast; at typical it did not
  (Operating point at typical, below). At reltol = 1e-5 with a
  1e13 or 1e14 shunt it still fell back to the transient operating point,
  so those pairs were not used.

  At ss, 1.08 V, 70 C, a crossing outside the configuration's corners, the
  converter deck finds no operating point at the chosen setting, with or
  without mismatch: gmin and source stepping fail and the transient
  fallback fails too. With the 1e12 shunt it converges through gmin
  stepping. Hand runs of a copy of the deck that ``model_agreement`` wrote
  for mismatch sample 1 there, with an ``op`` alone, failed the same way
  with ``itl1=1000``, with ``gminsteps=50``, with ``srcsteps=100``, with
  ``pivtol=1e-18`` (and ``pivrel=1e-6``), with ``abstol=1e-14``, with
  ``gmin=1e-15``, with a ``.nodeset`` on the top plates and VCM, and with
  a ``.nodeset`` on all 1350 nodes at the values of the 1e12 solution. So
  the setting did not serve that crossing then, and the project's own row
  ``converter_op_slow_hot`` in ``signoff/pending`` said so. The runs there
  (G7, below) used the 1e12 shunt. With the controller's reset levels
  held at the operating point and ``itl1=1000 pivtol=1e-18 pivrel=1e-6``
  (Controller's levels at the operating point, below), the converter deck
  there converged through dynamic gmin stepping and read every code exact
  at 2.474 uW (``signoff sim signoff/sar_adc.toml converter --corner slow
  --at temp=70``, 654 s CPU), and the row was removed.

Where the charge goes
  A copy of sar_core split each top plate into four branches with 0 V
  sources (the comparator's gate, the top switch, the array and the wire
  load), and the currents were integrated over the bit-8 cycle and over a
  10 us clock stop held low in cycle 5. The table gives the currents into
  each branch from the plate, in nA, late in the bit-8 cycle (18.20 us to
  18.25 us, plates at 913.6 mV and 90.4 mV, comparator in reset, tail
  rising from 931 mV to 936 mV) and during the stop (29 us to 30 us).

  .. list-table::
     :header-rows: 1

     * - Case, shunt
       - Plate
       - Comparator
       - Top switch
       - Array
       - Wire (40 fF)
     * - bit 8, 1e12
       - p (high)
       - -1.37
       - 0.022
       - 1.31
       - 0.036
     * - bit 8, 1e13
       - p (high)
       - -1.34
       - 0.022
       - 1.27
       - 0.052
     * - bit 8, 1e12
       - n (low)
       - -1.42
       - -0.014
       - 1.38
       - 0.054
     * - stop, 1e12
       - p
       - -0.077
       - -0.005
       - 0.087
       - -0.006
     * - stop, 1e13
       - p
       - -0.071
       - -0.005
       - 0.073
       - 0.003

  The comparator's branch feeds about 1.4 nA into both plates alike late
  in the bit-8 cycle. That is its gates' charge following the floating
  tail as it rises, and it returns when the tail falls at the next
  evaluation. The array's branch should take 27 times the wire's share of
  any change, as its capacitance does, and it does with the 1e13 shunt
  (1.27 nA against 0.052 nA). With the 1e12 shunt it takes 0.44 nA more on
  the high plate and 0.22 nA more on both plates during the stop. That
  current leaves through the shunt itself. The kit's cap_cmim puts 55 mohm
  in series with its plate, so each of the 512 units of a side adds an
  inner node and ``rshunt`` gives each of them its own 1 Tohm to ground:
  1.95 Gohm on every top plate, 0.47 nA at 0.918 V and 0.26 nA at 0.5 V.
  That is the 0.5 nA of G2 and the 0.15 mV/us to 0.23 mV/us of its
  stopped clock, and no block deck saw it because their plates were bench
  capacitors without inner nodes. With 1.95 Gohm on about 1.1 pF the
  plates' difference decays with a time constant near 2 ms, the 1.7 ms of
  G4.

  One run for each suspect, at reltol = 1e-5 with the 1e12 shunt unless
  noted, read the residue drift:

  .. list-table::
     :header-rows: 1

     * - Variant (diagnostic copies only)
       - Drift
     * - as designed, plates split
       - 0.200 LSB
     * - gate current off (``swigate = 0`` in a scratch copy of the kit's
         model folder, every model path of the deck pointed at it)
       - 0.141 LSB
     * - comparator reading the plates through ideal buffers
       - 0.150 LSB
     * - ideal top switches, 1e16 ohm off
       - 0.192 LSB
     * - ideal buffers and ideal top switches
       - 0.140 LSB
     * - tail held at AVDD in reset by an added pmos
       - 0.238 LSB
     * - no shunt, reltol=1e-4 and 1e-5
       - 0.0548 LSB and 0.0547 LSB
     * - 1e13 shunt, reltol=1e-4 (the chosen setting)
       - 0.061 LSB
     * - 1e13 shunt, gate current off
       - 0.002 LSB
     * - 1e13 shunt, tail held at AVDD in reset
       - 0.100 LSB

  The shunt carried 0.14 LSB of the 0.198 LSB at fast, the input pair's
  gate current 0.06 LSB, and the top switches 0.006 LSB. Once the shunt
  is out of the way, the gate current is nearly all that is left.

The mend
  The shunt stays, because without one the power-down bench at slow found
  no operating point (gmin and source stepping failed and the transient
  fallback ran), and it is raised from 1e12 to 1e13. That still converged
  directly at slow, while 1e14 and 1e15 needed the transient fallback
  (``signoff sim signoff/sar_adc.toml powerdown --corner slow``, hand
  copies). At 1e13 each plate sees 19.5 Gohm, a tenth of the loss above.

  The comparator's tail stays floating in reset (G3). It rises towards the
  higher gate less a threshold (936 mV before the bit-8 decision, 613 mV
  by the last), and holding it at AVDD in reset made the drift worse at
  both shunts (0.238 LSB against 0.198 LSB, and 0.100 LSB against
  0.061 LSB). The pair keeps its gate area, since its gate current costs
  0.06 LSB at fast against the row's 0.25 LSB.

Converged figures
  One tighter setting moved each figure by less than a tenth of its margin.
  The chosen setting is ``method=gear reltol=1e-4 rshunt=1e13 itl1=1000
  pivtol=1e-18 pivrel=1e-6`` with the controller's reset levels held at
  the operating point (Controller's levels at the operating point, below),
  and the tighter one is the same without the shunt. The chosen setting's
  figures are the CI run of commit ``fa1a3a5``; the tighter ones are
  ``signoff sim`` on a scratch copy of the configuration with only the
  options changed, every run converging without the transient fallback.
  CPU times are the user time of ``time signoff sim``, with other runs on
  the machine.

  .. list-table::
     :header-rows: 1

     * - Figure
       - Chosen setting
       - Without the shunt
       - A tenth of the margin
     * - residue drift at -231 LSB, fast (``residue``)
       - 0.0587 LSB
       - 0.0523 LSB
       - 0.019 LSB
     * - residue drift, typical
       - -0.0016 LSB
       - -0.0072 LSB
       - 0.025 LSB
     * - residue drift, slow
       - -0.0043 LSB
       - -0.0171 LSB
       - 0.025 LSB
     * - DC sweep codes, 8 mid-code points, fast (``converter``)
       - every code exact, 5.8806 uW
       - every code exact, 5.8804 uW
       - 0.05 LSB of input
     * - agreement, points whose codes differ, fast (``model_agreement``)
       - 0 of 8
       - 0 of 8
       - every code the same

  The three residue runs without the shunt took 498 s of CPU together
  (``signoff sim`` with ``-j 3``), and the converter and agreement
  decks at fast 1553 s together (``-j 2``).

  Earlier runs, before the controller's levels were held and, but for the
  typical residue, before ``itl1``, gave these, the leakage deck's among
  them:

  .. list-table::
     :header-rows: 1

     * - Figure
       - Setting of the time
       - Tighter setting
       - A tenth of the margin
     * - residue drift at -231 LSB, fast (``residue``)
       - 0.060 LSB
       - 0.055 LSB without shunt, 251 s CPU; 0.052 LSB at 1e15
       - 0.019 LSB
     * - residue drift, typical, with ``itl1=1000``
       - 0.0003 LSB, 293 s CPU
       - -0.0076 LSB without shunt, 313 s CPU
       - 0.025 LSB
     * - residue drift, slow
       - -0.004 LSB, 171 s CPU
       - -0.002 LSB at reltol=1e-5, 293 s CPU; -0.0022 LSB with
         ``itl1=1000`` added
       - 0.025 LSB
     * - DC sweep codes, 8 mid-code points, fast (``converter``)
       - every code exact, 5.8804 uW, 601 s CPU
       - every code exact, 5.8805 uW without shunt, 599 s CPU
       - 0.05 LSB of input
     * - agreement, points whose codes differ, fast (``model_agreement``)
       - 0 of 8, 630 s CPU
       - 0 of 8 without shunt, 626 s CPU
       - every code the same
     * - leakage deck, charge a cycle at -0.45 V and +0.46 V from Vcm, fast
       - 0.206 fC and -0.058 fC
       - 0.209 fC and -0.011 fC without shunt
       - shown by the agreement codes

  Those residues at the setting of the time are the CI runs of commits
  ``4882076`` (slow and fast) and ``5392038`` (typical). The tighter
  residues are hand copies of the decks of ``4882076`` with only the
  options changed, and ``signoff sim signoff/sar_adc.toml residue`` on a
  scratch copy of the configuration without the shunt. The other rows are
  ``signoff sim signoff/sar_adc.toml BENCH --corner fast`` on the
  configuration and on that scratch copy. The leakage deck's figure on the
  high plate moved by the 1e13 shunt's own 0.047 fC a cycle, which left
  every model code unchanged. A tighter tolerance without the shunt could
  not be used for the converter deck then, because it needed the
  transient operating point.

  Without the shunt the residue at typical and slow moved by 0.12 LSB, in
  opposite directions: -0.007 LSB at typical and 0.118 LSB at slow (171 s
  and 179 s CPU). With any shunt from 1e13 to 1e15 typical read 0.107 LSB
  to 0.113 LSB (hand copies at 1e14 and 1e15), and at reltol = 1e-5 it read
  0.117 LSB. Of the runs whose logs were read for how they started, those
  near 0.11 LSB began from ngspice's transient fallback (CI at typical,
  slow without a shunt) and those near zero from an operating point that
  converged directly (CI at slow and fast, the two ``itl1`` runs at
  typical below); the logs of the earlier hand copies and of the first run
  without a shunt were not read for it (Operating point at typical,
  below). With ``itl1=1000`` added, typical at 1e13 converged
  through gmin stepping and read 0.0003 LSB (293 s CPU), and typical
  without a shunt read -0.0076 LSB (313 s), a move of 0.008 LSB. Slow
  without a shunt fell back with or without ``itl1=1000`` and read
  0.1175 LSB both times (344 s and 351 s). These runs are ``signoff sim
  signoff/sar_adc.toml residue`` on scratch copies of the configuration
  with only the options changed. Every value lies inside the row's
  ±0.25 LSB. The configuration now sets ``itl1=1000``, and the CI run of
  ``5392038`` read 0.0003 LSB at typical from a start that converged
  directly. With ``reltol=1e-5`` added to that setting (``signoff sim
  signoff/sar_adc.toml residue --corner typical,slow`` on a scratch copy,
  512 s CPU for both), slow read -0.0022 LSB through gmin stepping, but
  typical fell back to the transient operating point again and read
  0.117 LSB. So at typical the tolerance cannot be tightened without
  losing the direct start, and the run without the shunt stands as the
  tighter setting there. With the controller's levels held at the
  operating point the residue at typical moved to -0.0016 LSB (CI of
  ``fa1a3a5``).

  The clock-stop deck drops the shunt and fixes its own step, because the
  plates' drift over a long stop depends on the step and not on the
  tolerances (Stopped clock, below).

Model against the transistors
-----------------------------

The model_agreement bench runs the converter deck on transistors with its
eight inputs moved to a quarter LSB from a code edge, alternately below and
above one, at -249.75, -149.25, -76.75, -11.25, 4.25, 63.75, 128.25 and
249.75 LSB, and the model without its noise draws on the inputs that the
transistor run sampled. The two points near the ends sit outside their
edges, where charge lost during a conversion pulls the code inward. The
locked row allows 1 LSB, which an ideal quantiser also meets (M1 of the
review table), so the project's own row ``agreement_points`` counts the
points whose codes differ.

.. list-table:: Codes of the model and the transistors at the chosen setting
   :header-rows: 1

   * - Corner
     - Worst difference
     - Points that differ
   * - typical
     - 0 LSB
     - 0 (5 and 505 at the ends, in both)
   * - slow
     - 0 LSB
     - 0 (5 and 505 at the ends, in both)
   * - fast
     - 0 LSB
     - 0 (5 and 505 at the ends, in both)

(``signoff sim signoff/sar_adc.toml model_agreement --corner CORNER``.)
The row is judged without mismatch. Under mismatch the kit draws each
device's values in the order in which ngspice reads the netlist, so the
block decks and the converter deck draw different values from one seed,
and the model's samples are draws of the same distributions rather than
the converter's own (G7, and below).

Before the shunt was raised, the transistors at fast moved both end
edges inward by more than a quarter LSB, and the row stayed open after
the three attempts below. The fourth closed it.

1. The model's first cut had no leakage term. On the first set of points,
   which had the low-end point inside its edge, the code at 249.75 LSB
   differed at fast (505 against 504), and typical and slow agreed.
2. The leakage deck (above) was added. At fast it reads 0.295 fC a cycle on
   a plate 0.5 V below Vcm and 0.029 fC at Vcm, ten times less at typical
   and 27 times less at slow, 70 C. It moves the model's end edges inward
   by 0.09 to 0.10 LSB at fast, about half of what the transistors show,
   and both end points still differ.
3. A copy of the leakage deck that steps the plates through a 1 pF
   coupling capacitor while they float, as the array does, read the same
   0.16 fC a cycle at 0.41 V from Vcm as the held plates (a hand run of
   the copy at fast, with the corner's header and netlist from a
   model_agreement run). So a loss that comes with the plates' steps is not
   in the comparator and top switches alone.
4. The plates' loss was traced to the simulator's node shunt (Simulator
   setting and the top plates' charge, above), the shunt was raised to
   1e13, and the leakage deck was rebuilt from the converter's own
   top-plate netlist. At fast the deck now reads 0.206 fC a cycle at
   -0.45 V from Vcm and -0.058 fC at +0.46 V, and all eight points agree.

With mismatch the model cannot be held to the transistors point by point.
ngspice draws the kit's mismatch values in the order in which it reads the
devices, so a block deck and the converter deck with the same seed give the
same comparator different offsets. Two extra devices ahead of the
comparator in the offset deck moved sample 1's offset at typical from
-0.403 mV to -0.300 mV (a hand run of two copies of the deck). The model's
samples are therefore draws of the same distributions as the converter's,
not the converter's own, which is what the SNDR rows need. A once-off run
with two samples at typical (``signoff sim signoff/sar_adc.toml
model_agreement --corner typical --samples 2``, sample 1 with the first set
of points and sample 2 with the present one) gave 1 LSB on both, each at
249.75 LSB. On sample 1 the model's edge there had moved 0.12 LSB down and
the transistors' more than 0.25 LSB up. The comparator's offset alone has
a sigma of about 1.1 mV, 0.3 LSB at the input, so two independent draws
commonly differ by a few tenths of an LSB.

The residue bench's extra loss in the bit-8 cycle, which earlier runs
could not place, was the shunt's 0.47 nA on the high plate. With the
shunt at 1e13 the implied input at fast moves by 0.06 LSB over the first
two decisions and then stays within 0.005 LSB, and the input pair's gate
current is nearly all of it.

The review's run under mismatch (G7) was repeated: ``signoff sim
signoff/sar_adc.toml model_agreement --corner slow --samples 3 --at
temp=70``, on a scratch copy of the configuration with the 1e12 shunt,
because the converter deck finds no operating point at ss, 1.08 V, 70 C at
the chosen setting (Simulator setting and the top plates' charge,
Operating point). Every point of every sample stayed within 1 LSB. Sample
1 differed at 4.25 LSB (260 against the model's 259), sample 3 at
249.75 LSB (504 against 505), and sample 2 at all eight points, each
transistor code one above the model's. The model's offset for sample 2
was -0.491 mV from the offset deck's draw. Every edge moving alike fits a
converter draw that puts the comparator's offset more than a quarter LSB
(0.98 mV at the input) from the model's; the converter's own offset was
not measured. Without mismatch the same run agreed at all eight points,
and every operating point of the four runs converged without the
transient fallback.

Controller bench and flow
-------------------------

The logic bench (``benches/logic``) runs the controller in Icarus around a
behavioural core: the input held by charge when top_en falls, binary
weights with the dummy, and a comparator with an offset that decides 20 ns
after each rising cmp_clk and holds until the next decision. It compares
every output a quarter cycle after each clock edge with the state that it
works out from the pins it drives, and it checks 168 conversions at code
edges (0.05 and 0.3 LSB either side) with offsets of +5.3 mV and -3.7 mV,
40 seeded random inputs, PD in both halves of each of the 12 cycles and 48
PD pulses shorter than a cycle. It ran 172,219 checks with no failure in
about 1.2 s. The reset test checks all 13 output ports for X or Z in and
after reset, with PD, after PD release and with both asserted, and found
none.

If the part powers up with PD high and RST_N is never asserted, every
output but DOUT is known within a quarter cycle and DOUT stays unknown until
the first conversion loads it. VALID is never high while DOUT is unknown.
DOUT is reset only by RST_N on purpose, because the last result must stay
readable while the macro sleeps between samples, so the datasheet asks for
RST_N at power-up and the reset test does not count this case.

The logic fault ``bottom_switch_edge`` clocks the flop that holds the
bottom switches on the rising edge. The bench counted 1436 failures on it
(bp_en and bp_en_b high in the low half of cycle 2, drivers enabled with the
bottom switches still closed), while the short controller test of
``make rtl-test`` passed it. Of 16 controller slips tried by hand, 15 failed
the bench. The one that passed removes the ``!pd_sync`` term of the DOUT
load, which is redundant because pd_sync holds the cycle counter at 0.

The flow (``flow/run_flow.sh``) runs the stock OpenROAD flow on
sg13g2_stdcell to a routed database in about a minute and a half with two
threads, then extracts the wiring with OpenRCX and times the kit's slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, each in its own session,
with the 5 % early and late derate. The comparator clock stays a gate in
logic with a combinational generated clock on its port. OpenSTA infers
clock-gating checks only where a gated clock reaches a register, and this
one leaves the block, so the SDC writes the gate's checks as data checks.

The routed figures below come from one run of ``make flow`` on the working
tree of commit ``964ab6d``, which took 84 s. The gate's checks are not
among the flow's printed figures. They were read from the same routed
database and extracted wiring with OpenSTA's ``report_checks`` to the
gate's enable pin, at each Liberty corner.

.. list-table:: Routed controller
   :header-rows: 1

   * - Figure
     - Slow Liberty
     - Fast Liberty
   * - setup slack
     - 28.87 ns
     - 29.53 ns
   * - worst hold slack (pd_meta to pd_sync)
     - 0.271 ns
     - 0.114 ns
   * - comparator clock gate, hold check on the enable
     - 0.923 ns
     - 0.336 ns
   * - comparator clock gate, setup check on the enable
     - 414.4 ns
     - 415.1 ns

There were 0 route violations. The block has 220 cells (31 flip-flops) on
3262 um2 of cell area, and 418 fill cells. The resizer's hold repair put an
sg13g2_dlygate4sd3_1 between convert_q and the gate's enable (0.24 ns at
fast), so the gate's hold check, with its 0.1 ns margin, is no longer the
worst hold. The worst is now the PD synchroniser's second stage, where
pd_meta reaches pd_sync through no logic at all.

Duty-cycled mode
----------------

RATE2 to RATE0 pass a two-stage synchroniser (``rate_meta``,
``rate_sync``) and one more flop (``rate_last``), all reset by RST_N. A
register ``r`` holds the rate in use and changes only at a period's end,
the edge that ends a conversion frame's cycle 11, and only when
``rate_sync`` equals ``rate_last``, so a word is taken only after two
successive synchronised samples agree. One down-counter ``left`` counts the
frames before the conversion frame, and it is loaded with 2^r - 1 at each
period's end. ``idle_q`` powers the core down through the same gates as
the synchronised PD (``core_pd``), and it falls H cycles before the
conversion frame's cycle 0. Entering an idle stretch, ``sample_q`` and
``convert_q`` move a cycle after the core powers down, and ``idle_q``
clears at a clock edge while the synchronised PD is high, not with it, so
no control can pulse when the core powers down or PD arrives. The flow
bounds the RATE ports' paths at 40 ns and takes no hold check on them.

The holds were searched on the transistors, with the comparator and the
arrays extracted from their layouts and the other blocks from their
schematics, at the three corners and the seven crossings of Crossings. A
case passes a hold when the first code after each wake equals the settled
code at the same input and VCM is within ±20 mV of its settled level at
the sampling instant. Each hold is the shortest that passed everywhere,
plus one cycle.

``make hold-search`` varied the duty-cycled hold (``DUTY_HOLD``) with the
pin's hold at 4, and read the wake-up bench's three periods at RATE = 1
(each entry is the code error in LSB and the VCM error in mV):

.. list-table:: Duty-cycled hold search
   :header-rows: 1

   * - Case
     - Hold 0
     - Hold 1
   * - typical
     - 0, -1.767
     - 0, -0.185
   * - slow
     - 0, -10.836
     - 0, -2.868
   * - fast
     - 0, -0.137
     - 0, -0.017
   * - ss, 1.32 V, 0 C, wcs
     - 0, -3.595
     - 0, -0.468
   * - ff, 1.08 V, 70 C, bcs
     - 0, -0.578
     - 0, -0.053
   * - ss, 1.08 V, 70 C, wcs
     - 0, -9.588
     - 0, -2.203
   * - tt, wcs
     - 0, -4.603
     - 0, -0.684
   * - tt, bcs
     - 0, -0.442
     - 0, -0.043
   * - ss, 1.08 V, 0 C, bcs
     - 0, -2.384
     - 0, -0.352
   * - ff, 1.32 V, 70 C, wcs
     - 0, -2.184
     - 0, -0.239

Every case passed at 0, so H = 1, confirmed at every case.
``make hold-search-pin`` then varied the pin's hold (``WAKE_HOLD``) with H
at 1, and read the first code and VCM after each of the wake-up bench's
four PD releases:

.. list-table:: Pin hold search
   :header-rows: 1

   * - Case
     - Hold 0
     - Hold 1
   * - typical
     - 0, -2.005
     - 0, -0.419
   * - slow
     - 0, -10.930
     - 0, -2.912
   * - fast
     - 0, -0.466
     - 0, -0.339
   * - ss, 1.32 V, 0 C, wcs
     - 0, -3.327
     - 0, -0.191
   * - ff, 1.08 V, 70 C, bcs
     - 0, -1.201
     - 0, -0.672
   * - ss, 1.08 V, 70 C, wcs
     - 0, -9.750
     - 0, -2.353
   * - tt, wcs
     - 0, -5.122
     - 0, -1.199
   * - tt, bcs
     - 0, -0.329
     - 0, 0.083
   * - ss, 1.08 V, 0 C, bcs
     - 0, -1.991
     - 0, 0.050
   * - ff, 1.32 V, 70 C, wcs
     - 0, -3.521
     - 0, -1.564

The VCM error of the pin's path is read against VREF/2, as the wake-up
bench has always read it, which lies about 0.2 mV above the settled level
at typical. Every case passed at 0 again, so the pin's hold is 1, confirmed
at every case. The duty-cycled search ran with the pin's hold at 4, which
the three periods after the fourth release do not depend on, and the pin
search with the duty-cycled hold at 1 and the wake-up deck as committed.
Each took about 40 min of wall time, four runs at once, and writes its
table to ``build/hold/hold_search.txt`` or ``build/hold/pin_search.txt``.

The pin's hold therefore went from 4 to 1 as well, so the core samples for
three cycles after the synchronised PD falls instead of six, and the first
sampling instant comes at the 5th rising edge after PD falls instead of
the 8th. Every deck that times its inputs or its PD pulses from the first
conversion was moved by three cycles: the DC sweep, the agreement bench,
the residue and the sine now sample first at 4.583 us (the sine with a
phase of 5.625 degrees, so its sixteen inputs are the same), the PD pulse,
the power-down, the clock stop and the example deck sample 3 cycles
earlier with their pulses and stops moved with them, and the clock-stop
sweep of ``make clock-stop`` holds clock pulse 20 in place of 23. At the
slow corner with both holds at 0 the first instant's VCM error was
-10.93 mV after the first release from the power-down of the operating
point, -10.85 mV to -10.87 mV after 1 us of PD following a conversion and
-10.84 mV after a 10 us idle at RATE = 1, so the starting state hardly
matters once VCM has been clamped to VSS.

The wake-up bench's periods run at RATE = 1, where the idle stretch is
11 cycles (9.2 us). The power-down clamp takes VCM within 1 uV of VSS in
about 0.5 us, and the other nodes that hold charge in power-down are
clamped or pulled to a rail within about 1 us, so a wake at RATE = 7, after
1.27 ms of idle, starts from the same state. The energy of a period less
the idle power over the period is the energy of one conversion at any rate.
The idle power is read in the last cycle before a wake, where the drivers'
inner nodes still leak back from VREF (Power-down current after a
conversion): 2.02 nA, 2.33 nA and 11.35 nA at typical, slow and fast
against the power-down current of 0.712 nA, 0.173 nA and 9.88 nA of a
macro that never woke. The average power at the slower rates, computed with
it, therefore reads high by up to that difference.

In the clean-clone CI run of ``42a145f`` the wake-up bench read, at
typical, slow and fast: the first code after each release equal to the
settled code, VCM at the first instant -0.42 mV, -2.91 mV and -0.34 mV from
VREF/2, and the wake-up 4.09 us at each corner; in the duty-cycled periods
every code equal to the settled code, VCM -0.17 mV, -2.58 mV and -0.02 mV
from its settled level, 39.15 pJ, 25.64 pJ and 66.25 pJ a conversion,
2.02 nA, 2.33 nA and 11.35 nA of idle current, and 32.76 nW, 22.39 nW and
66.10 nW computed for RATE = 7. The energy limit of 45 pJ and the power
limit of 36 nW of the project's own rows at typical are the plan's
figures, which the design meets by 13 % and 9 %. A conversion at the
bottom input, -250 LSB, took 3 pJ more than one at the top input, and the
rows take the larger.

The controller's own DVDD power is not in these figures. It runs in
Icarus and draws nothing in simulation, and it keeps clocking at 1.2 MHz
through the idle stretches.

Stopped clock
-------------

The top plates float from the sampling instant to the bit-0 decision, so
while the clock waits inside a conversion, leakage moves the charge that
the remaining decisions read. The clock-stop bench
(``benches/clock_stop.sp``) runs the residue bench's sequence, a wake-up
conversion and then one conversion at -231 LSB, with a clock of its own.
Three pulse sources in series behind the usual 50 ohm hold CLK high for
the deck's ``stop`` after the rising edge of cycle 5 of the judged
conversion (bit 7 decided, the bit-6 trial on the arrays), and the clock
then resumes at 1.2 MHz. The post script maps every clock cycle onto the
nominal period before the shared decoder reads the codes, and it takes the
drift of the input implied by the residues before each decision as the
residue bench does.

The deck drops the configuration's node shunt (``rshunt=1e20``), since at
1e13 each plate's 19.5 Gohm would decay the plates' difference with a time
constant near 20 ms, and it fixes the step at 10 ns. The drift over a
100 us stop in cycle 5 at -231 LSB depended on the step and not on the
tolerances:

.. list-table::
   :header-rows: 1

   * - Step, options beyond the configuration's
     - Code (ideal 24)
     - Drift
     - Plates' difference, 40 us to 100 us
   * - 40 ns
     - 24
     - 0.184 LSB
     - -5.0 uV/us
   * - 20 ns
     - 25
     - 0.480 LSB
     - -15.2 uV/us
   * - 20 ns, abstol=1e-15
     - 25
     - 0.484 LSB
     -
   * - 20 ns, chgtol=1e-16
     - 25
     - 0.482 LSB
     -
   * - 20 ns, vntol=1e-8 and 1e-9
     - 25
     - 0.482 LSB and 0.483 LSB
     -
   * - 10 ns
     - 25
     - 0.762 LSB
     - -24.6 uV/us
   * - 5 ns
     - 25
     - 0.688 LSB
     - -22.1 uV/us

(``signoff sim`` of scratch copies of the configuration and the deck with
the step as a parameter, at fast; the vntol runs were hand copies.) At
10 ns and 5 ns the difference decays at 22 uV/us to 25 uV/us, while each
plate's own rate still moves with the step (11 and 21 uV/us on the p side,
36 and 43 uV/us on the n side). The code is the same from 20 ns down, and
10 ns leaves the drift within 0.08 LSB of 5 ns, so the deck uses 10 ns and
5 ns is its tighter check.

``make clock-stop`` runs two sweeps and their slow clocks at fast, on the
schematic with the extracted comparator: a stop in cycle 5 at -231 LSB, as
in the review (G4), and a stop in cycle 3 at -250 LSB, whose 250 LSB
residue is near the largest that a stop can meet. A run took 2.7 min of wall time
for a 30 us stop, 4.1 min for 150 us, 5.5 min for 300 us and 6.1 min for
the 100 kHz clock, with up to eight ngspice runs on the machine.

.. list-table:: Cycle 5 at -231 LSB (residue 39.5 LSB)
   :header-rows: 1

   * - Clock
     - Code (ideal 24)
     - Code less ideal
     - Implied input drift
   * - 30 us stop
     - 24
     - 0
     - 0.280 LSB
   * - 50 us stop
     - 25
     - +1
     - 0.418 LSB
   * - 100 us stop
     - 25
     - +1
     - 0.762 LSB
   * - 150 us stop (5 ns step)
     - 25 (25)
     - +1
     - 1.101 LSB (0.991 LSB)
   * - 175 us stop
     - 25
     - +1
     - 1.269 LSB
   * - 200 us stop
     - 26
     - +2
     - 1.433 LSB
   * - 300 us stop
     - 26
     - +2
     - 2.092 LSB
   * - 200 kHz, no stop
     - 25
     - +1
     - 0.424 LSB
   * - 100 kHz, no stop
     - 25
     - +1
     - 0.852 LSB
   * - 62.5 kHz, no stop
     - 26
     - +2
     - 1.356 LSB
   * - 50 kHz, no stop
     - 26
     - +2
     - 1.695 LSB

The 5 ns figures here and below come from a scratch copy of the
configuration and the deck with the step as a parameter. The drift
grows by 0.0070 LSB a microsecond of stop, on top of the 0.055 LSB that
the residue bench reads without the shunt. Cycle 5 holds a residue of
39.5 LSB at this input, so the plates' difference decays with a time
constant near 5.6 ms, against the 1.7 ms that the 1e12 shunt gave (G4).
The code steps from 24 to 25 between 0.28 LSB and 0.42 LSB of drift and
from 25 to 26 between 1.27 LSB and 1.43 LSB, a little before the 0.5 LSB
and 1.5 LSB that a mid-code input needs. The longest stop within 1 LSB is
175 us at the 10 ns step. The ``clock_stop_code`` row runs the deck in
cycle 3 instead (below).

Near full scale the plates leak faster than the residue alone predicts.
Scaled by the residue from cycle 5, cycle 3 at -250 LSB should have
allowed about 23 us, but 20 us moved the code by 2:

.. list-table:: Cycle 3 at -250 LSB (residue 250 LSB)
   :header-rows: 1

   * - Clock
     - Code (ideal 5)
     - Code less ideal
     - Implied input drift
   * - 5 us stop
     - 6
     - +1
     - 0.445 LSB
   * - 10 us stop
     - 6
     - +1
     - 0.805 LSB
   * - 15 us stop (5 ns step)
     - 6 (6)
     - +1
     - 1.166 LSB (1.093 LSB)
   * - 20 us stop
     - 7
     - +2
     - 1.525 LSB
   * - 40 us stop
     - 8
     - +3
     - 2.933 LSB
   * - 400 kHz, no stop
     - 5
     - 0
     - 0.273 LSB
   * - 200 kHz, no stop
     - 6
     - +1
     - 0.548 LSB
   * - 100 kHz, no stop
     - 6
     - +1
     - 1.103 LSB

The drift grows by 0.072 LSB a microsecond of stop here, ten times the
rate in cycle 5 for 6.3 times the residue. The longest stop within 1 LSB
is 15 us, which the 5 ns step also keeps at +1, and the ``clock_stop_code``
row runs the deck at that case. The datasheet gives 15 us as the longest
stop. Of the steady clocks run, the lowest that kept both inputs within
1 LSB is 100 kHz; 62.5 kHz moved -231 LSB by 2 and was not run at
-250 LSB. Only negative inputs and the clock held high were run at the
present setting, and a stop in cycle 4 or later near full scale holds a
smaller residue than cycle 3.

The bench holds the clock high. With the 1e12 shunt, a 100 us stop held
high moved the implied input by 2.543 LSB and one held low by 2.542 LSB,
both to code 27 (``--at high=1`` and ``high=0``). The comparator sits in
reset in either half once it has decided, so the plates leak alike, but
only a high stop also reaches the bit-6 decision. The held-low case was
not run again at the present setting.

Failures and fixes
------------------

Codes one off at the ends of the range
  In the first CI run at typical the converter's codes at -231 and +222 LSB
  were one code further out than ideal (23 for 24, 478 for 477), and the
  sine bench showed the same at 199.4 and 219.4 LSB, while slow and fast
  were exact. Hand runs of a copy of the typical converter deck, cut after
  the -231 LSB conversion and saving the top plates and the comparator's
  nodes, showed the cause. At the bit-3 decision the top plates held
  +2.6 mV, the right sign, but within 0.5 ns of the comparator clock the
  StrongARM's common-mode kick (about 15 mV on each top plate) had moved the
  n side 3.1 mV more than the p side, and the decision came out wrong. The
  kick reaches the bottom plates through the floating top plates, and the
  plates held at VREF moved 12.4 mV against 8.9 mV for those held at VSS,
  because the driver's pull-up (two 2u pmos on 1.0 V of gate drive) was
  weaker than its pull-down. At the ends of the range one side has most
  plates at VREF and the other most at VSS, so the common-mode kick became
  a differential error there.

  Attempt 1: 30 pF more VREF decoupling (hand run). The code stayed 23, so
  the reference's impedance was not the cause.

  Attempt 2: the driver's pmos widened to 6u, and one driver for every 32
  units as for the switches (8, 4 and 2 drivers for bits 8, 7 and 6). The
  bottom plates then moved 1.4 mV (VSS) and 1.1 mV (VREF), the differential
  input was kept through the kick, and the code became 24 (hand run). The
  design carries this fix. The converter bench at typical then gave all
  eight codes exact, 24 to 477, with 3.22 µW of analog power
  (``signoff sim signoff/sar_adc.toml converter --corner typical``).


Codes pulled inward at the ends at fast
  After the driver fix, the CI run on a clean clone gave exact codes at
  typical and slow, but at fast the two end points read one code inward
  (25 for 24 at -231 LSB, 476 for 477 at +222 LSB), and the wake-up bench
  at fast read 504 for 505 and 6 for 5 at ±250 LSB. The row is met, since
  its limit is one code, but the end points have moved by more than half an
  LSB. A hand run of a copy of the fast converter deck, cut after the -231 LSB conversion, saved
  the top plates before each comparator clock and turned each residue back
  into the input it implies. The implied input was -231.00 LSB at bit 8,
  -230.36 at bit 7, -230.20 at bit 6 and -230.17 from bit 5 to bit 0: the
  array lost charge only while one top plate stood far from Vcm, in the
  first three decisions, and not at all once the residue was small.

  Cause, as first inferred: gate tunnelling current of the comparator's
  input pair. While the comparator is clocked, the input device whose gate
  sits on the high top plate is in full inversion, and a hand run of the
  32u/0.5u ng=8 pair device with its gate at 0.9 V and source and drain at
  0 V gave 8.1 nA at ff and 70 C, 2.1 nA at tt and 27 C, and 0.46 nA at
  0.5 V at ff. With the high plate near 0.92 V for the 0.42 us of the bit-8
  evaluation, that is about 3.4 fC, or close to 0.8 LSB on the 1.09 pF
  array.

  The same current, about 0.2 LSB at ±227 LSB at typical, fits the
  typical sine's misses at +226.67 and -226.67 LSB (one code inward, each
  within 0.17 LSB of a code edge,
  ``signoff sim signoff/sar_adc.toml sine --corner typical``). Its other
  two misses, at +62.68 and -62.67 LSB where the sine is steepest, match
  an input read about 20 ns early (see Aperture delay below). In the CI
  run of ``5392038``, whose typical sine deck started from a directly
  converged operating point with ``itl1=1000``, only the miss at
  +62.67 LSB remained (317 for 318), and the codes at ±226.67 LSB were
  exact.

  Diagnostic runs removed one suspect at a time. Each is the residue bench
  (``benches/residue.sp``: a wake-up conversion, then one conversion at
  -231 LSB, whose post script turns the top-plate difference 5 ns before
  each comparator clock edge into the input it implies, with the arrays'
  gain taken from the bit-8 residue) at fast, run by hand on a copy of the
  deck that ``signoff sim signoff/sar_adc.toml residue --corner fast``
  wrote. The gate current was turned off in a scratch copy of the kit's
  model folder with ``swigate = 0`` in ``sg13g2_moslv_parm.lib``; the
  top switches' leakage was removed by putting an ideal switch with
  1e16 ohm off-resistance in their place. Neither variant is a product
  file. The figure is the input implied before the last decision, less
  the input.

  .. list-table::
     :header-rows: 1

     * - Comparator
       - Variant
       - Code (ideal 24)
       - Implied input drift
     * - first cut
       - as designed
       - 25
       - 0.82 LSB
     * - first cut
       - gate current off
       - 24
       - 0.13 LSB
     * - first cut
       - ideal top switches
       - 25
       - 0.81 LSB
     * - self-timed reset
       - as designed
       - 24
       - 0.22 LSB
     * - self-timed reset
       - gate current off
       - 24
       - 0.13 LSB
     * - self-timed reset
       - ideal top switches
       - 24
       - 0.21 LSB

  The gate current of the input pair therefore carried 0.69 LSB of the
  first cut's 0.82 LSB, and the top switches' off-state leakage at 70 C
  about 0.01 LSB. The remaining 0.13 LSB stays with every leakage path
  removed, so it is no charge lost during the conversion. It is already
  present at bit 6 and flat after it, which fits an error in the sample
  itself that the method's gain, taken at bit 8, spreads over the first
  residues.

  The first attempt at the gate-current run pointed only the
  ``cornerMOSlv.lib`` line of the header at the scratch copy. Its waveforms
  were identical to the kit's run to the last digit: a probe device in the
  same deck still drew 8.08 nA, because ngspice resolved the model files
  that the corner library includes in the folder of the last file the deck
  included (the kit's ``sg13g2_bondpad.lib``). With every model path of
  the header pointed at the copy the probe drew 1.8 pA.

  Fix: a self-timed reset in the comparator. A NOR of the two output
  inverters (``DONE_B``) falls once the latch has decided, a NAND SR latch
  (``RUN``, ``STOP``) holds that until the clock falls, and the internal
  clock ``CLKI = CLK AND RUN`` returns the StrongARM to reset about 1.2 ns
  after the decision at slow, while the SR latch keeps the result. The
  pair now sits in inversion for a few nanoseconds instead of 417 ns. The
  residue bench at fast gives 0.22 LSB and code 24
  (``signoff sim signoff/sar_adc.toml residue --corner fast``), within
  the 0.25 LSB aimed at, and the bench now carries the project's own row
  ``end_code_charge`` (at most 0.25 LSB either way) at every corner. The
  reset costs two gate delays in the clock path: the decision at 2 mV and
  slow went from 2.84 ns to 3.17 ns, and the power-down current at fast
  from 9.0 nA to 13.7 nA (``signoff sim signoff/sar_adc.toml powerdown``).

Codes never read in the first converter run
  The controller's digital output nodes were named ``d8`` to ``valid`` and
  the bridge drove the pins ``D8`` to ``VALID`` of the same subcircuit.
  SPICE ignores case, so both were one node and VALID never rose. The
  digital nodes now carry a ``_d`` suffix.

Analog power printed as failed
  A ``.meas ... param`` in a deck whose transient runs from a ``.control``
  block is evaluated a second time after the run, where it fails, and
  signoff takes the last value. The converter and power-down benches now
  measure and print from the ``.control`` block.

Slow converter runs too slow
  ``tran 2n`` sets a maximum step of 2 ns, so a 97 us run took more than
  10 minutes at typical. A 20 us trial took 115 s with ``tran 2n`` and 77 s
  with ``tran 20n``, whose steps are still set by the truncation error at
  every edge. The converter, sine and wake-up benches use ``tran 20n``.

Operating point lost at slow in power-down
  At slow, 0 C and 1.08 V the operating point of the whole converter went
  to NaN on the supplies: gmin stepping, source stepping and the transient
  operating point all failed (``signoff sim signoff/sar_adc.toml powerdown
  --corner slow``). At the operating point the capacitor arrays' top and
  bottom plates are joined only through capacitors and switches that are
  off, so the matrix is nearly singular. The configuration now sets
  ``rshunt=1e12``, a 1 Tohm shunt on every node. It changes the power-down
  current by about 1 pA a supply node: the same bench gave 0.163 nA with
  the shunt and 0.154 nA with ``uic`` and no shunt.

Top plates drained by the simulator's shunt
  The 1 Tohm shunt on every node also reached the inner node of each
  cap_cmim unit, 512 on each top plate, so each plate had 1.95 Gohm to
  ground. It drew 0.47 nA from a plate at 0.918 V, carried 0.14 LSB of the
  0.198 LSB residue at fast and made the plates decay with a time constant
  near 2 ms while the clock was stopped. The shunt is now 1e13, the
  smallest that still gives the power-down bench an operating point at
  slow, and the residue at fast fell to 0.061 LSB (Simulator setting and
  the top plates' charge, above).

Transmission-gate dead zone in the sampling switch
  At slow, 0 C and 1.08 V both devices of a 1u/1u gate are near threshold
  around 0.45 V to 0.55 V, where the on-resistance peaked at 79 kohm, above
  the 60 kohm that 32 units allow for 5 ns. A wide pmos (6u/0.25u) now
  carries the middle of the range. The worst bit-8 time constant is 4.18 ns
  at 0.475 V (``switch_settle --corner slow``).

Sampling switch leakage
  One lv nmos strong enough for the lower range leaked 0.3 nA to 0.9 nA from
  the input pin at fast and 70 C. Two nmos in series cut it to 0.12 nA at
  the same on-resistance. Note that in this kit a longer lv device has a
  lower threshold (reverse short-channel effect): L = 0.25 um gives the
  pmos more current than minimum length, while long nmos devices leak more.

Vcm follower offset
  The OTA's mirror diode sat at 0.24 V while its output sat at 0.5 V, and
  the short halo-implanted devices' low output resistance gave a systematic
  offset of -6 mV to -10 mV. A narrow, long mirror device (0.3u/4u), whose
  gate sits near 0.43 V, brings it under 2.4 mV at every corner
  (``vcm_start`` at typical, slow and fast).

Vcm tail current at slow
  A 1:1 mirror of the rhigh-fed bias gave a tail of 0.54 uA at slow and 0 C,
  below the 0.6 uA that charging the arrays in 3 us needs. A 2:3
  diode-to-tail ratio and a longer bias resistor give 0.68 uA at slow and
  1.93 uA from AVDD in all at typical.

Vcm generator power-down leakage
  The first power-down switches were nmos with L = 0.5 um and the block drew
  14.7 nA at fast and 70 C. Long lv nmos devices leak 4 nA to 8 nA each when
  off at 1.32 V, against 0.5 nA at minimum length. The divider switch is now
  a pmos at the VREF end and the bias switch a minimum-length nmos: 0.92 nA
  (``vcm_start --corner fast``).

Comparator hysteresis
  With the NAND SR latch driven straight from the StrongARM's output nodes,
  a ±2 mV input never flipped the decision, because the latch loads the two
  nodes differently in its two states. An inverter on each output node now
  isolates them, and the inverters feed a NOR SR latch, which gives the same
  logic as the NAND latch on the inverted nodes. The delay bench gives
  2.84 ns at slow with the latch forced high and forced low by .ic (hand
  runs of copies of ``comparator_delay --corner slow``).

Comparator offset on the first cut
  A 2/0.2 latch nmos referred about a fifth of its mismatch to the input,
  and the offset sigma was 2.53 mV at typical. A 1.6 um2 latch nmos and a
  weak tail, which keeps the input pair in weak inversion until the latch
  fires, bring the referral to about a tenth and the sigma to 1.65 mV
  (``comparator_offset --corner typical --samples 30``). The decision at
  slow rose from 0.8 ns to 2.8 ns, still far inside the 20 ns limit.

Comparator power-down leakage
  The first cut drew 14.8 nA from AVDD in reset at fast and 70 C. A 0.5 um
  wide nmos leaks 0.49 nA there at L = 0.13 um but 4.3 nA at 0.5 um. The
  tail and latch nmos are now 0.3/0.13 and the pmos 0.3 um long, which gives
  3.74 nA (hand transient at fast with CLK held low).

Comparator decision energy
  A decision costs about 250 fJ at typical (hand transient), so ten
  decisions at 100 kS/s take 0.25 uW, not the 0.1 uW of the plan's budget.
  The 6.7 uW margin of the power budget absorbs it.

Offset search that redraws its mismatch
  A search that changes a parameter with alterparam needs a reset, and a
  reset evaluates the kit's random mismatch again unless the seed is
  restored, so every step would test another comparator and the sigma would
  read far too small. The comparator_offset bench steps its input source
  with ``alter`` between transients and never resets. Two runs with the same
  seed gave -1.560059 mV both times, a slow ramp of the input in one
  transient with the same seed flipped the decision at -1.5557 mV against
  the search's -1.5601 mV (its step is 0.015 mV), and a copy of the deck
  with the flip check's probes swapped printed no offset.

  The hazard itself was shown with ``tests/cases/mismatch_reset.sp``, one
  1u/0.13u nmos of the mismatch library, run by hand. Without an
  ``.option seed`` line its drain current read 6.39 uA, then 5.47 uA after
  a reset and 4.72 uA after alterparam and a second reset. With
  ``.option seed=2``, as signoff's header writes it, all three read
  4.30 uA. The bench does not rely on that and never resets.

Operating point of the Vcm loop bench at fast
  At fast the ``.ac`` operating point of ``vcm_loop`` converged only through
  ngspice's transient fallback. Runs of copies of the bench with parts
  removed showed that the open-loop copy loaded by the open top switches
  caused it. Its top plates have no DC path but a few picoamps of switch
  leakage, and at fast they float to 0.89 V, so Newton, gmin and source
  stepping all fail. The bench now holds those plates at half of VREF
  through 1 Gohm, which draws 5 pA and adds a pole at 0.13 Hz. The
  operating point converges directly or by gmin stepping at every corner,
  and the phase margins are 74.85, 77.35 and 72.96 deg at typical, slow
  and fast (``signoff sim signoff/sar_adc.toml vcm_loop --corner fast``),
  as before the fix.

Power-down pulse and power-down mid-conversion
  The pd_pulse bench runs the converter on transistors at typical with a
  DC input in the middle of code 332. A 200 ns PD pulse inside cycle 1
  restarts the wake-up, and PD held for 3 us from cycle 5 of a later
  conversion abandons it. All three flagged codes read 332, no VALID
  flagged the abandoned conversion, and the first instant after the pulse
  came six cycles after the synchronised release
  (``signoff sim signoff/sar_adc.toml pd_pulse --corner typical``, 4.6 min
  of CPU). The project's own row ``pd_pulse_codes`` holds it.

Operating point at typical
  The clean-clone CI run of commit ``6ccf1c3`` noted that at typical the
  converter, sine, wakeup, residue and powerdown decks and the converter
  deck of ``model_agreement`` reached their operating point only through
  ngspice's transient fallback, and so did the powerdown deck at ff,
  70 C, 1.08 V and the leakage deck of ``model_sndr`` sample 19 at
  typical. Slow and fast converged directly. The run of ``4882076`` used
  the same decks and options. Hand runs of a copy of the typical converter
  deck with an ``op`` alone (each 3 s to 15 s of CPU):

  .. list-table::
     :header-rows: 1

     * - Options added to ``method=gear reltol=1e-4``
       - Result
     * - ``rshunt=1e13`` with the latch's ``.nodeset``
       - gmin and source stepping fail, transient fallback
     * - ``rshunt=1e13`` without the ``.nodeset``
       - the same
     * - ``rshunt=1e12``
       - converges through dynamic gmin stepping
     * - ``rshunt=1e13 gminsteps=100 srcsteps=100``
       - spice3 gmin and source stepping fail, transient fallback
     * - ``rshunt=1e13 gmin=1e-13``
       - the same as without it
     * - ``rshunt=1e13 itl1=1000``
       - converges through dynamic gmin stepping

  So the 1e13 shunt that G2 needed leaves Newton short of iterations at
  typical. ``itl1=1000`` converged the residue and converter decks at
  typical directly in ``signoff sim`` on a scratch copy of the
  configuration, and moved the residue from 0.113 LSB to 0.0003 LSB
  (Converged figures, above); the converter deck kept every code exact
  with 3.3575 uW against 3.3576 uW (1167 s CPU).

  The configuration now sets ``itl1=1000`` beside ``rshunt=1e13``.
  ``signoff sim signoff/sar_adc.toml BENCH --corner typical`` with it ran
  the converter, model_agreement, residue, powerdown, model_sndr, sine and
  wakeup benches, and ``--corner fast`` the powerdown bench with its
  1.08 V row. The logs of every run were searched for "Transient op
  started". The converter, sine, wakeup and residue decks and the
  converter deck of ``model_agreement`` now converge directly at typical,
  and the residue reads 0.0003 LSB. Three decks still fall back: the
  powerdown deck at typical and at ff, 70 C, 1.08 V, and the leakage deck
  of ``model_sndr`` sample 19 at typical. Hand runs of copies of those
  decks with an ``op`` alone, each under two minutes of wall time, with
  these options added to ``method=gear reltol=1e-4 rshunt=1e13 itl1=1000``:

  .. list-table::
     :header-rows: 1

     * - Added options or change
       - powerdown, typical
       - powerdown, ff, 1.08 V
       - leakage deck, sample 19
     * - none
       - fallback
       - fallback
       - fallback
     * - ``gminsteps=100``
       - fallback
       - not run
       - fallback
     * - ``gmin=1e-15``
       - dynamic gmin stepping
       - fallback
       - fallback
     * - ``pivtol=1e-18``
       - fallback
       - fallback
       - fallback
     * - ``pivtol=1e-18 pivrel=1e-6``
       - fallback
       - fallback
       - direct
     * - ``gmin=1e-15 pivtol=1e-18 pivrel=1e-6``
       - not run
       - fallback
       - not run
     * - ``srcsteps=200 gminsteps=0``
       - not run
       - not run
       - fallback
     * - ``.nodeset`` of the SR latch low, or of the comparator's tail at 0.2 V
       - not run
       - not run
       - fallback
     * - ``rshunt=1e12`` in place of 1e13, without ``itl1``
       - dynamic gmin stepping
       - not run
       - fallback
     * - PD held low for the first microsecond
       - dynamic gmin stepping
       - fallback
       - not applicable
     * - the co-simulated controller and its bridges replaced by constant
         sources at its power-down levels
       - dynamic gmin stepping
       - dynamic gmin stepping
       - not applicable

  No single setting converged all three, and the one that converged the
  leakage deck (``pivrel=1e-6``) failed on both powerdown decks, so the
  configuration kept ``itl1=1000`` alone at first, and the project's own
  row ``op_fallback`` in ``signoff/pending`` listed the three decks until
  the change of Controller's levels at the operating point, below. The
  fallback's start at ff, 1.08 V left the control inputs of sar_core that
  were read (the three enables and their inverses, DP8, DN8, VCM_PD and
  VCM_PD_B) at 0 V, the true and the inverted alike, with the input pins
  pulled towards VREF (0.92 V on a pin whose source sits at 0.05 V): a
  state that the controller does not drive. The operating point of the
  typical converter deck, which converges, shows the same: every control
  input printed at 0 V and both input pins at 0.949 V. So at the DC
  operating point the co-simulated controller (d_cosim) presents every
  output low instead of the levels its reset and power-down logic set, and
  the analog part solves a state with the bottom-plate switches, the
  drivers and the top switches half on at once. With the controller and
  its bridges replaced by constant sources at its power-down levels
  (TOP_EN, DRV_EN, DRV_EN_B, BP_EN_B, every DP and DN and VCM_PD high, the
  rest low) both powerdown decks converged directly. That was a test of
  the cause, not a bench: the benches keep the co-simulated controller
  (Controller's levels at the operating point, below). The powerdown
  figures are currents averaged from 10 us to 20 us, and the leakage
  deck's charge enters one of the 20 samples of the typical SNDR row.

Controller's levels at the operating point
  The co-simulated controller drives every output low at the DC operating
  point. A deck of the controller alone, with RST_N low and PD high, printed
  TOP_EN, TOP_EN_B, DRV_EN, VCM_PD and VCM_PD_B at 0 V after an ``op``
  (three event passes, two analog/event alternations), and in a transient
  they took their reset levels 1 ns in, when d_cosim first delivers the
  co-simulation's outputs; a ``delay`` of 1e-15 on the model left the
  ``op`` the same. So every transistor bench solved its operating point
  with the true and inverted controls low together, the state described
  above, and the powerdown decks could not solve it at typical and at ff,
  1.08 V.

  ``benches/include/sar_adc.spice`` now holds each control at the level
  the controller's reset sets until 2 ns, on the analog side, after the
  bridges: a behavioural source takes the higher of the bridge's output and
  a hold level for the controls that are high in reset, and the lower for
  those that are low. An attempt with XSPICE OR and AND gates on the
  digital side set the right levels once the transient ran, but three of
  the four powerdown runs still fell back, presumably because the gates
  act through digital events that the operating point's first analog
  solution does not see. ``tests/test_reset_hold.py`` compares the held
  levels with what the controller drives in Icarus with RST_N low, PD
  high and low; with BP_EN_B's hold flipped by hand in the netlist it
  failed on that pin. Every bench starts with RST_N
  low, which sets the controller's reset state.

  With the controls held, both powerdown decks converged through dynamic
  gmin stepping, but at typical the comparator's SR latch settled on its
  metastable middle (0.643 V on both outputs) despite the ``.nodeset``,
  and, never clocked in power-down, drew 15.4 uA for the whole run
  (17.9 uA at ff, 1.08 V). The ``.nodeset`` on the latch in
  ``benches/include/controls.spice`` and the clock-stop deck is now an
  ``.ic``, which ngspice holds while it solves the transient's operating
  point. Then the powerdown bench converged directly at typical, fast and
  ff, 1.08 V and read 0.641 nA, 9.818 nA and 26.90 nA, against 0.706 nA,
  9.877 nA and 26.94 nA from the earlier start (``signoff sim
  signoff/sar_adc.toml powerdown --corner typical,fast``). The clock-stop
  bench at fast still read 1 LSB (drift 1.1648 LSB against 1.1657 LSB).
  The residue bench at typical read -0.0014 LSB against 0.0003 LSB
  (``signoff sim signoff/sar_adc.toml residue --corner typical``).

  The leakage deck of ``model_sndr``'s typical mismatch sample 19 has no
  controller and still fell back. Of the hand runs listed above, only
  ``pivtol=1e-18 pivrel=1e-6`` converged it, and with the controller's
  levels held the same options converged the powerdown decks at typical
  and at ff, 1.08 V and the typical residue deck through gmin stepping
  (hand runs of a short transient). The configuration now adds them. The
  clean-clone CI run of ``fa1a3a5`` with all three changes took 38 min 11 s
  and 13100 s of CPU, no log of its benches holds "Transient op started",
  and signoff noted no bench that started from the fallback. Its figures
  against those of ``5392038``: residue -0.0016 LSB, -0.0043 LSB and
  0.0587 LSB against 0.0003 LSB, -0.0041 LSB and 0.0598 LSB; power-down
  current 0.641 nA, 0.087 nA and 9.818 nA against 0.706 nA, 0.087 nA and
  9.877 nA, and 26.90 nA against 26.94 nA at ff, 1.08 V; VCM error at the
  first sampling instant -0.257 mV, -0.056 mV and -0.341 mV against
  -0.256 mV, -0.055 mV and -0.342 mV; SNDR at slow, 70 C 54.270 dB
  against 54.267 dB; every DC-sweep code, agreement point and the
  clock-stop row as before (clock-stop drift 1.1653 LSB). The typical
  sine missed at -62.67 LSB as well as +62.67 LSB, each within 0.17 LSB
  of a code edge where the sine is steepest.

Wake-up bench at its time-out
  ``make plots`` at commit ``4882076`` stopped when the wake-up bench hit
  its 40-minute time-out at typical, with the three corners run at once.
  The same three decks run by hand with ngspice took 36.5, 38.2 and
  36.8 min of wall time (2178 s, 2275 s and 2195 s CPU at fast, slow and
  typical) and gave the CI run's figures to the digit (6.586 us; -0.301,
  -0.055 and -0.342 mV). The residue bench at typical took 254 s CPU on
  the same machine against 171 s in the runs of Converged figures, so the
  machine ran about 1.5 times slower than the one CI used. The
  converter's configuration now sets ``patience = 2``, which doubles every
  bench's time-out; no bench or limit changed. The datasheet's wake-up
  plot came from those hand runs until ``make plots`` was run again with
  ``itl1=1000`` (Operating point at typical): it then finished in
  31 min 30 s of wall time, the wake-up bench within its time-out, and
  redrew the same VCM errors as CI; the other plots came out byte for
  byte as before. At the setting of ``fa1a3a5`` it ran again in
  31 min 46 s and redrew the wake-up plot and the model's SNDR-sample and
  linearity plots, whose block figures moved in their last digits.

  The clean-clone CI run of ``5392038``, the first with ``itl1=1000``,
  took 35 min 34 s of wall time and 12232 s of CPU, with about 19 min for
  each corner of the wake-up bench, eight runs at once. Its VCM error at
  the first sampling instant at typical read -0.256 mV against -0.301 mV
  from the fallback's start; slow and fast kept -0.055 mV and -0.342 mV.

Substrate left floating under the drawn array
  The first extraction of the array named the substrate under it as a node
  of its own, tied to ground by 1e15 ohm, because the array held no tie.
  Each bus and the top plate coupled to that node (bit 8 28.5 fF, TOP
  12.9 fF), so every bus reached the top plate through it in series,
  about 4.6 fF for bit 8, a weight error that the schematic never had
  (``signoff run signoff/cdac.toml --only drc,lvs,pex``, the netlist read
  by hand). A P+ tie now runs beside the ring's left and right sides and
  is joined to the ring's VSS lower plates, so the substrate is VSS in the
  extraction.

Lines under the gaps of the first drawn array
  The first drawn array ran its bottom-plate lines on Metal4 with nothing
  under the 0.24 um gaps between rows, where the lines faced the top-plate
  sheet. The centre columns, with five lines each, coupled 0.2355 fF a
  unit of bit 8 against 0.2399 fF a unit of bit 4, and bit 8 read about
  0.07 LSB light. Moving the lines to Metal3 and laying a VSS strip on
  Metal4 under every row gap brought bit 8 to 0.032 LSB. Narrowing the
  lines to 0.2 um on a 0.41 um pitch, so the outer tracks of a centre
  column keep 0.25 um inside the lower plates' edge, brought it to
  0.019 LSB, the worst group at typical. Each step is an extraction
  through ``signoff run signoff/cdac.toml --only drc,lvs,pex`` and the
  couplings to TOP read from its netlist.

Groups read from their own sources
  The cdac bench and the model's capacitance deck drove every bottom-plate
  group at once and read each group from its own source's current. On the
  schematic that is each group's MIM alone. On the extracted array it also
  counts the bus's wiring to VSS and to the substrate, 170 fF on bit 8,
  which is no weight. Both decks now drive one group at a time and read
  the group's charge from the top plate's source, and the cdac bench's
  wiring figures equal the extracted netlist's couplings to TOP.

RATE timed for the old pin hold
  The wake-up bench first raised RATE at a fixed 128 periods, timed so that
  the fourth release's settled conversion ended three edges later with the
  pin's hold at 4. In a scratch run at slow with both holds at 0 that
  conversion ended a cycle sooner, the synchronised samples did not yet
  agree at its end, RATE was taken a conversion later, and the post found
  no wake in the first period and failed. RATE now rises 20 cycles after
  the fourth release and the inputs step 27 cycles after it, so both sit
  inside the same conversion and idle stretch for any hold the searches
  try.

ngspice's truncation-error factor
  Every converter deck ran at ``trtol`` = 1, because ngspice lowers it from
  7 whenever XSPICE devices are present and prints so in its log, and an
  option ``trtol=14`` tried for a cheaper conversion was overridden without
  notice. The configuration now sets ``xtrtol``, the variable that ngspice
  reads for that case (CI time).
