# gemsarmonitor: 9-bit SAR ADC on IHP SG13G2

`sar_adc` is a 9-bit differential successive-approximation ADC hard macro on
IHP SG13G2 sg13_lv devices. It digitises the monitor signals of an
optical-link transceiver (laser bias, received power, die temperature) at
100 kS/s from a 1.2 MHz clock, twelve cycles a conversion, over ±1.0 V
differential about a 0.5 V common mode. It runs from 1.08 V to 1.32 V over
0 °C to 70 °C, takes a 1.0 V reference, and has a power-down pin with a
defined wake-up.

The input is sampled on the bottom plates of two binary-weighted cap_cmim
arrays while both top plates sit at Vcm, and the top-plate switches open
half a cycle before any bottom plate moves. A StrongARM comparator with an
SR latch resolves one bit a cycle, and the controller `sar_ctrl`
(SystemVerilog on sg13g2_stdcell) drives every analog control through an
sg13g2_buf_2.

```
 VINP ──[bp_switch x21]──┐                    ┌──[bp_driver x21]── VREF/VSS
                         ├─ cdac (p) ─ TOPP ──┤
                         │               │    └─ top_switch ─┐
                         │          comparator ─ CMP ─┐      ├── VCM ── vcm_gen ── PD
                         │               │            │      │
 VINN ──[bp_switch x21]──┴─ cdac (n) ─ TOPN ── top_switch ───┘
                                                      │
 CLK, RST_N, PD ────────────────────────────── sar_ctrl ── DOUT[8:0], VALID
```

## Results

Every figure below is from the schematic (no layout is drawn yet), simulated
in ngspice with the kit's models, junction areas on every transistor and
estimated wire loads, the controller running in d_cosim under Icarus. Each
names the run that made it. The limits are the specification's.

The figures come from one run of `.ci/run` on a clean clone, whose
`signoff run signoff/sar_adc.toml` simulated each bench at each corner
(typical: tt, 1.2 V, 27 °C; slow: ss, 1.08 V, 0 °C, wcs passives; fast: ff,
1.32 V, 70 °C, bcs passives).

| row | limit | typical | slow | fast | source |
|---|---|---|---|---|---|
| code error, 8-point DC sweep at mid-code inputs (`converter`) | ≤ 1 LSB | 0 LSB | 0 LSB | 1 LSB | schematic |
| code error, 16 conversions of a -1 dBFS 6.25 kHz sine (`sine`) | ≤ 1 LSB | 1 LSB | | | schematic |
| analog power at 100 kS/s, AVDD and VREF (`converter`) | ≤ 10 µW | 3.22 µW | | | schematic |
| power-down current, AVDD and VREF (`powerdown`) | ≤ 50 nA (stretch ≤ 10 nA at typical) | 0.88 nA | 0.40 nA | 9.01 nA | schematic |
| wake-up, release to the first code within 2 LSB (`wakeup`) | ≤ 10 µs | 6.59 µs | 6.59 µs | 6.59 µs | schematic |
| VCM error at the first sampling instant after release (`wakeup`) | ± 20 mV (plan) | -0.30 mV | -0.12 mV | -0.38 mV | schematic |
| comparator offset, \|mean\| + 3σ of 30 samples (`comparator_offset`) | ≤ 12 mV | 5.01 mV | 4.96 mV | 5.21 mV | schematic |
| comparator decision at 2 mV (`comparator_delay`) | ≤ 20 ns | | 2.84 ns | | schematic |
| Vcm loop phase margin, worse load (`vcm_loop`) | ≥ 60° | 74.8° | 77.3° | 73.0° | schematic |
| SNDR, -1 dBFS sine (model) | ≥ 50 dB at slow, 70 °C | | not built | | model |

A code error counts whole codes at mid-code inputs, so 1 means the input
moved more than half an LSB. At fast the two end points read one code inward
(about 0.8 LSB), through the gate tunnelling current of the comparator's
input pair; the design notes give the runs, the cause and the fix to come.

The comparator's rows are binding on the extracted layout, which is not
drawn yet, so their figures here are the schematic's. The numpy model, the
controller's self-checking bench and its OpenROAD flow are not built yet.

The rows that are not met or not built yet are listed in `signoff/pending`,
which CI prints.

## Ports

| port | direction | level | notes |
|---|---|---|---|
| VINP, VINN | analog in | 0 to 1.0 V | 0.5 V common mode, offset-binary code `clip(floor((VINP - VINN) / LSB + 255.5), 0, 511)` with LSB = 2 VREF / 512 |
| VREF | supply | 1.0 V | drivers and the Vcm divider |
| AVDD | supply | 1.08 to 1.32 V | comparator and Vcm generator |
| DVDD | supply | same as AVDD | controller and its interface cells |
| VSS | ground | 0 V | |
| CLK | in | DVDD | 1.2 MHz |
| RST_N | in | DVDD | asynchronous reset, restarts the wake-up sequence |
| PD | in | DVDD | power-down, active high |
| DOUT[8:0] | out | DVDD | offset binary, loaded at cycle 0 |
| VALID | out | DVDD | high for one cycle with each new result |

After PD falls (or RST_N rises) the controller samples for six cycles, so
the first sampling instant comes about 6.7 µs after release and the first
result about 15 µs after it. A conversion in progress when PD rises is
abandoned, and VALID never flags it.

## Building and testing

You need the sign-off command `signoff`, which this project uses as its
sign-off and does not contain. Only a run whose last line reads
`SIGNOFF PASS` is signed off. You also need ngspice 45 with its d_cosim
code model and `ivlng` library, Icarus Verilog 13, the IHP SG13G2 kit under
`$PDK_ROOT`, and Python 3 with numpy and pytest.

| command | what it does |
|---|---|
| `make` | builds the controller and runs the converter's DC sweep at typical, printing each code |
| `make test` | the test command of CI: builds the controller, runs its Icarus test and the pytest tests, then `signoff run signoff/sar_adc.toml` and prints `signoff/pending` |
| `make rtl-test` | the controller test with an ideal comparator |
| `make cdac` | writes `spice/cdac.spice` again from `tools/gen_cdac.py` |
| `signoff sim signoff/sar_adc.toml BENCH --corner typical` | one bench at one corner while you design |

`.ci/run` installs what CI needs (Debian's make, patch and python3-venv,
numpy and pytest from PyPI into `build/venv`) and calls `make test`. A whole
run on a clean clone took 20 minutes of wall time on 8 cores.

## Files

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block: `comparator`, `vcm_gen`, `cdac` (written by `tools/gen_cdac.py`), `bp_switch`, `bp_driver`, `top_switch`, and `sar_core`, which wires both sides, the interface cells, decoupling and wire loads |
| `rtl/` | the controller `sar_ctrl` |
| `benches/` | ngspice testbenches, one for each row of the specification on transistors, and the blocks' own checks |
| `measure/` | the scripts that turn the benches' waveforms into figures |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `tests/` | pytest and Icarus tests, and the planted faults |
| `doc/` | design review table and design notes |
