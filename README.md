# GUMTIA

GUMTIA is a differential shunt-shunt transimpedance amplifier for SKY130, the
receiver front end of a plastic-optical-fibre link. It turns the complementary
photocurrents of a photodiode into a differential voltage with 64 dBohm of
transimpedance and 355 MHz of bandwidth at typical conditions (267 MHz at the
slow hot corner), and cancels up to 50 uA of ambient light. It uses only
1.8 V devices, res_high_po resistors and cap_mim_m3_1 capacitors, runs from
1.62 to 1.98 V and from -40 to 105 C, draws 6.18 mW at typical conditions,
and has no logic, clock or trim. Two host pins select its modes: pd powers it
down to 0.014 uA at typical conditions while the photodiode keeps driving
current, and lg selects a low gain of 56 dBohm with an ambient range of
125 uA for optical isolators and short fibres.

A PMOS-input folded-cascode first stage sets the dominant pole, with a lead
resistor on each plate of its capacitor. An fT-doubler second stage with
Cgd-neutralising devices follows, whose reference gates sit at the
first-stage common mode. Two nfet_01v8_lvt source followers take its output,
one closing the cross-coupled R_F parallel C_F feedback, the other driving
the outputs through a load resistor that sets their gain, so that R_F is
large and the noise low. C_F places the phantom zero that sets the damping.
An integrator and a degenerated transconductor, mirrored into filtered
sinks, take the DC photocurrent, two common-mode loops hold the first-stage
output and the input level, and a constant-gm beta multiplier with start-up
biases every block and holds a floor under the fT doubler's current.

```
                  o1cm ┌──────────────── vcm1 (bias)
 inp ──┬──► STAGE1 ──o1──► FTD ──o2──┬──► FBBUF ──fb──┬── fbcm ──► FTD tail (vs vicm)
 inn ──┤   (PMOS pair,    (fT        │   (lvt SF)     │
       │    folded,        doubler,  │                ▼
       │    R loads,       neutral.) └──► OUTBUF ──► outp/outn (100 fF)
       │    o1 CMFB)                                         │
       │◄──────────── FBNET: R_F ‖ C_F, inp─fbn, inn─fbp ◄───┘ (fb)
       │◄── ALCGM (degenerated, sinks DC) ◄── vint ── INTEG (Miller, vs vref) ◄── outp/outn
 BIAS (beta multiplier + start-up): vbp vbn vbc vcm1 vicm vref ──► every block
```

## Results

The core (gumtia_stage1, gumtia_ftd and gumtia_fbnet) is drawn by
`layout/core.py` and simulated from its extracted layout (capacitance only);
the bias, the followers and the ALC blocks are simulated from their
schematics, and the routes between cells carry estimated wire loads. Every
figure below is from one run of `signoff run signoff/gumtia.toml` over the
five corners of the specification (tt 1.80 V 27 C; ss 1.62 V -40 C and 105 C
with high passives; ff 1.98 V -40 C and 105 C with low passives), unless its
source names `make mismatch`. The model rows judge the behavioural model
against the transistors. The datasheet, `doc/datasheet.rst`, gives the same
figures with their minimum, typical and maximum, the model's PRBS15 eyes and
bit-error estimate, and the curves.

| row | limit | worst | at | tt | source |
|---|---|---|---|---|---|
| transimpedance at 1 MHz | 62 to 66 dBohm | 62.40 / 65.42 dBohm | ff_cold / ss_hot | 64.00 dBohm | extracted core, `signoff run` |
| -3 dB bandwidth | at least 200 MHz (stretch 300) | 266.8 MHz | ss_hot | 355.4 MHz | extracted core, `signoff run` |
| peaking | at most 3 dB | 0.33 dB | ff_cold | 0.32 dB | extracted core, `signoff run` |
| main loop phase margin | at least 50 deg | 62.4 deg | ff_cold | 62.8 deg | extracted core, `signoff run` |
| input noise, 1 to 200 MHz | at most 120 nA (stretch 90) | 89.3 nA | ff_hot | 74.4 nA | extracted core, `signoff run` |
| eye opening, 400 Mb/s PRBS7 | at least 60 % | 92.9 % | ss_cold | 93.2 % | extracted core, `signoff run` |
| offset 20 us after a 50 uA step into either input, sign-off row, 10 mismatch samples | at most 15 mV | 1.96 mV | ss_cold | 1.64 mV | extracted core, `signoff run` |
| offset as above, 100 mismatch samples, worst and mean plus 3 sigma | at most 15 mV | 3.48 / 3.42 mV | ss_cold | 2.84 / 2.86 mV | extracted core, `make mismatch` |
| ALC loop phase margin | at least 50 deg | 70.5 deg | ff_cold | 71.5 deg | extracted core, `signoff run` |
| o1 common-mode loop phase margin | at least 50 deg | 69.7 deg | ff_cold | 74.5 deg | extracted core, `signoff run` |
| input common-mode loop phase margin | at least 50 deg | 82.0 deg | ss_cold | 86.7 deg | extracted core, `signoff run` |
| integrator phase margin | at least 50 deg | 76.7 deg | ff_hot | 80.8 deg | integrator schematic on the receiver with the core extracted, `signoff run` |
| power at typical, nominal | at most 7 mW | | | 6.18 mW | extracted core, `signoff run` |
| power at typical, 30 mismatch samples, worst and mean plus 3 sigma | at most 7 mW | | | 6.66 / 6.83 mW | extracted core, `make mismatch` |
| start-up settling, 1 us and 100 us ramps | at most 10 us | 1.08 us | ss_hot, 1 us | 0.48 us | extracted core, `signoff run` |
| recovery from a forced dead state | at most 10 us (own row) | 0.31 us | ss_cold | 0.19 us | extracted core, `signoff run` |
| link bit errors, power-up with 20 uA ambient | 0 | 0 | every corner | 0 | extracted core, `signoff run` |
| model -3 dB bandwidth | at least 200 MHz | 266.7 MHz | ss_hot | 354.3 MHz | model, parameters from the extracted core's block benches, `signoff run` |
| model bandwidth against the transistors' | at most 10 % | 0.83 % | ss_cold | 0.33 % | model and extracted core, `signoff run` |

The receiver's own rows, in `signoff/gumtia.toml` and not in the locked
file, cover the modes and the review's repairs. The table gives them from the
same run, with the core extracted.

| row | limit | worst | at | tt |
|---|---|---|---|---|
| floor clamp loop phase margin, clamp held engaged | at least 50 deg | 78.9 deg | ff_hot | 89.3 deg |
| start-up settling, 1 us ramp, vint held at vref | at most 5 us | 1.08 us | ss_hot | 0.48 us |
| start-up after pd held high through a 1 us ramp | at most 5 us | 1.25 us | ss_hot | 0.88 us |
| output common mode at rest | 0.30 to 1.10 V | 0.401 / 0.956 V | ss_cold / ff_hot | 0.748 V |
| standby current, pd high, 175 uA into inp | at most 20 uA, 2 uA at tt | 4.00 uA | ff_hot | 0.014 uA |
| standby current of the bias and of the fT doubler | at most 2 uA each | 0.078 / 0.0066 uA | ff_hot | 0.0013 / 0.0003 uA |
| offset 20 us after pd falls, 0 and 50 uA ambient, 2 us and 1 ms | at most 15 mV | 1.67 mV | tt | 1.67 mV |
| bit errors after a power-down in a PRBS7 pattern | 0 | 0 | every corner | 0 |
| low gain: transimpedance at 1 MHz | 54 to 58 dBohm | 54.20 / 57.43 dBohm | ff_cold / ss_hot | 55.91 dBohm |
| low gain: -3 dB bandwidth | at least 200 MHz | 392.7 MHz | ss_hot | 530.3 MHz |
| low gain: peaking | at most 3 dB | 0.86 dB | ss_cold | 0.47 dB |
| low gain: main loop phase margin | at least 50 deg | 56.4 deg | ss_cold | 60.5 deg |
| low gain: ALC, o1 and input common-mode loop margins | at least 50 deg | 71.0 / 69.7 / 80.7 deg | ff_cold / ff_cold / ss_cold | 71.7 / 74.5 / 85.9 deg |
| low gain: eye opening, 50 uA pp | at least 60 % | 92.6 % | ss_cold | 97.0 % |
| low gain: offset after a 125 uA step, 10 mismatch samples | at most 15 mV | 1.99 mV | ss_cold | 1.64 mV |
| low gain: input noise, 1 to 200 MHz | at most 300 nA | 190.4 nA | ff_hot | 158.9 nA |
| low gain: power at typical | at most 7 mW | | | 6.38 mW |
| low gain: model bandwidth against the transistors' | at most 10 % | 4.66 % | ss_cold | 1.50 % |
| offset 20 us after an lg edge, 50 uA ambient, both ways | at most 15 mV | 0.31 mV | ff_cold | 0.16 mV |
| bit errors through an lg edge in a PRBS7 pattern | 0 | 0 | every corner | 0 |

Each drawn cell also has its own configuration with one row on the cell
alone, on its real next stage. The table gives them, from `signoff run` of
each.

| cell | size | row | result |
|---|---|---|---|
| gumtia_stage1 | 100.0 x 83.8 um, 8377 um2 | GBW 165 to 310 MHz | 211.2 MHz at ss_cold to 299.4 MHz at ff_hot, extracted |
| gumtia_ftd | 49.5 x 24.2 um, 1196 um2 | o2 pole at least 4.5 GHz | 4.18 GHz at ss_cold, extracted (pending, tool row) |
| gumtia_fbnet | 153.8 x 75.5 um, 11,618 um2 | phantom zero 400 to 1000 MHz | 465 MHz at ss_hot to 866 MHz at ff_cold, extracted |

The receiver's sign-off ends SIGNOFF PASS, as do those of gumtia_stage1 and
gumtia_fbnet. That of gumtia_ftd ends SIGNOFF OPEN on its o2 pole row, a
`tool:` row of `signoff/pending`: Magic gives each neutralising device the
whole o2 diffusion, and with their drains set to their own strips the row
reads 4.72 GHz.

The core covers 21,191 um2, most of it the feedback network with its
low-gain branches, and is drawn in `doc/core_layout.png`, made by
`make picture` from the built GDS. The stretch noise row is met at every
corner (89.3 nA at ff_hot); the stretch bandwidth row is missed (266.8 MHz
at ss_hot) and gates nothing. `make crossings` runs every row at the twelve
other combinations of ss and ff devices, 1.62 and 1.98 V, -40 and 105 C, and
low and high passives, with the mode devices present, and every binding row
is met at all sixteen points (bandwidth 204 MHz at least, noise 99.2 nA at
most, main-loop margin 54.2 degrees at least). Two of the receiver's own rows
miss at crossings and stand in `signoff/pending` with their figures: the
low-gain margin at the two slow, cold, low-passive points (47.9 and
48.6 degrees) and the release after a held ramp at ff, 1.98 V, 105 C, high
passives (6.96 us). The mode devices cost 1.0 to 1.7 degrees of the normal
main loop's margin (`make modecost`). The design notes
(`doc/design_notes.rst`) hold the crossings, the o2 drop and fT-doubler
current at every point, the noise budget and power table by block, the
mismatch runs, the saturation margins, the wire-load sweep and the modes, and
`doc/design_review.rst` the review findings with their runs.

The curves of the datasheet (transimpedance at the five corners, noise
density, eye, ambient step and start-up) are drawn in `doc/` by `make plots`
through `signoff sim` with the core extracted, the supply rejection and
overload curves by `make psrr` and `make overload`, and the model's eyes by
`make eyes`.

`make eyes` runs the behavioural model (`model/gumtia.va`, compiled by
OpenVAF) under PRBS15 at 400 Mb/s at the five corners, with 20 uA
peak-to-peak per input and 20 uA of ambient light on inp. Its Gaussian
bit-error estimate, from the model's eye and its `.noise`, and the input
amplitude for a bit-error rate of 1e-12 are in section 4.3 of the datasheet.
It is an estimate, since ngspice has no transient noise here.

## Running it

The project needs the `signoff` command, ngspice 45, OpenVAF, Magic, Netgen,
KLayout and the SKY130 kit under `PDK_ROOT`, which this machine image provides. `signoff` is the project's
sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off.
On a fresh machine of that image, these two commands install the Python
packages and run the tests and the whole sign-off, as CI does:

```
python3 -m pip install pytest numpy gdstk
bash .ci/run
```

The Makefile runs parts of it while designing. Each target that simulates
the drawn core builds the layout first, and the model where a bench runs it.

| target | what it runs |
|---|---|
| `make` | the ac and link benches at tt, printing Zt, bandwidth and bit errors |
| `make test` | the tests of the scripts (`python3 -m pytest -q tests`) |
| `make bench BENCH=ac CORNER=tt` | one bench at one corner through `signoff sim` |
| `make poles CORNER=tt` | the loop bench and the pole list of the main loop |
| `make tables CORNER=tt` | the gm/ID and delay tables under `build/tables/` |
| `make model` | `build/gumtia.osdi` from `model/gumtia.va` through OpenVAF |
| `make plots` | the ac, noise, eye, step and start-up benches and their PNG curves in `doc/` |
| `make eyes` | the model's PRBS15 eyes, bit-error estimate and sensitivity at the five corners, its PRBS7 eye against the transistors', and their two PNG curves |
| `make layout` | the GDS of the drawn core under `build/gds/` |
| `make picture` | `doc/core_layout.png` from the built GDS, through KLayout's Python module (`$PYTHON_EXE`) |
| `make crossings` | every row at the five corners and the twelve crossings, `crossings/gumtia_crossings.toml` |
| `make margins` | the smallest Vds - Vdsat of each block at every corner and crossing, and that of the diode-connected devices in a table of their own |
| `make mismatch` | the step bench both ways with 100 mismatch samples at tt and ss_cold, and the power bench with 30 at tt; ten samples of the step at the two lowest-input crossings, of the 125 uA low-gain step at ss_cold and the lowest-input crossing, and of the 1 us start-up at ss_cold |
| `make noisebudget CORNER=ff_hot` | the input-referred noise of each block and of the largest devices at one corner, from a per-device `.noise` summary |
| `make powerbudget CORNER=tt` | the supply current and power of each block at one corner, from the power bench's transient, the drawn cells extracted (`SCHEMATIC=1` for the schematics) |
| `make wiresweep` | the main loop's margin with 15 fF more on one route at a time |
| `make modecost` | the main loop's margin, bandwidth and Zt with and without the mode devices at every corner and crossing, on the schematics |
| `make psrr` | the differential output per volt of supply ripple, 100 kHz to 1 GHz, under ten mismatch samples at tt and ss_cold in both gains, its table and `doc/psrr.png` |
| `make overload` | the eye opening against input amplitude, 10 to 400 uA pp per input, in both gains at tt, ss_cold and ff_hot, its table and `doc/overload.png` |
| `make signoff` | `signoff run signoff/gumtia.toml` |

`.ci/run` took 803 s of wall time on 8 cores in a clean clone with an empty
HOME, most of it the receiver's sign-off: the link, power-down link and
gain-toggle link transients, the eyes in both gains and the ten mismatch
samples of the step bench in both gains at each corner. `make plots` and `make eyes`
need matplotlib (`python3 -m pip install matplotlib`), which CI does not use.

## Contents

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, the top level `gumtia.sp` and the wire loads |
| `layout/` | the gdstk script of the drawn core, its device functions and the picture script |
| `crossings/` | the configuration that adds the crossings of the ranges to the corners |
| `benches/` | the ngspice decks, the eye and link scripts and the PRBS7 stimulus |
| `model/` | the Verilog-A behavioural model |
| `tools/` | device sweeps, gm/ID tables, pole finder, PRBS generator, ngspice readers, the model bench and its fit, the eye decoding and estimates, the saturation margins, the noise and power budgets, the curves |
| `signoff/` | the receiver's configuration, one for each drawn cell, the copy of the locked limits and the pending list |
| `tests/` | pytest tests, their input cases and the planted faults |
| `doc/` | the datasheet, design notes, the plan review table, the device tables and the curves |
