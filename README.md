# GUMTIA

GUMTIA is a differential shunt-shunt transimpedance amplifier for SKY130, the
receiver front end of a plastic-optical-fibre link. It turns the complementary
photocurrents of a photodiode into a differential voltage with 64 dBohm of
transimpedance and more than 300 MHz of bandwidth, and cancels up to 50 uA of
ambient light. It uses only 1.8 V devices, res_high_po resistors and
cap_mim_m3_1 capacitors, runs from 1.62 to 1.98 V and from -40 to 105 C, and
has no logic, clock or trim.

A PMOS-input folded-cascode first stage sets the dominant pole. An fT-doubler
second stage with Cgd-neutralising devices follows, whose reference gates sit
at the first-stage common mode. Two nfet_01v8_lvt source followers take its
output, one closing the cross-coupled R_F parallel C_F feedback, the other
driving the outputs. C_F places the phantom zero that sets the damping. An
integrator and a degenerated transconductor sink the DC photocurrent, two
common-mode loops hold the first-stage output and the input level, and a
constant-gm beta multiplier with start-up biases every block.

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

Every figure below is from the schematic, with estimated wire loads, in one
run of `signoff run signoff/gumtia.toml` over the five corners of the
specification (tt 1.80 V 27 C; ss 1.62 V -40 C and 105 C with high passives;
ff 1.98 V -40 C and 105 C with low passives). No figure comes from a model or
an extracted layout yet, because neither exists.

| row | limit | worst | at | tt | source |
|---|---|---|---|---|---|
| transimpedance at 1 MHz | 62 to 66 dBohm | 62.52 / 65.46 dBohm | ff_cold / ss_hot | 64.13 dBohm | schematic, `signoff run` |
| -3 dB bandwidth | at least 200 MHz (stretch 300) | 343 MHz | ss_hot | 500 MHz | schematic, `signoff run` |
| peaking | at most 3 dB | 0.60 dB | ss_cold | 0.57 dB | schematic, `signoff run` |
| main loop phase margin | at least 50 deg | 55.4 deg | ss_cold | 57.1 deg | schematic, `signoff run` |
| input noise, 1 to 200 MHz | at most 120 nA (stretch 90) | 110.5 nA | ff_hot | 89.9 nA | schematic, `signoff run` |
| eye opening, 400 Mb/s PRBS7 | at least 60 % | 92.8 % | ss_hot | 99.5 % | schematic, `signoff run` |
| offset 20 us after a 50 uA step, 10 mismatch samples | at most 15 mV | 6.6 mV | ss_cold | 2.4 mV | schematic, `signoff run` |
| ALC loop phase margin | at least 50 deg | 74.0 deg | ff_hot | 74.4 deg | schematic, `signoff run` |
| o1 common-mode loop phase margin | at least 50 deg | 79.5 deg | ff_cold | 83.0 deg | schematic, `signoff run` |
| input common-mode loop phase margin | at least 50 deg | 86.4 deg | ss_cold | 88.6 deg | schematic, `signoff run` |
| integrator phase margin | at least 50 deg | 76.6 deg | ff_hot | 79.9 deg | schematic, `signoff run` |
| power at typical | at most 7 mW | | | 6.49 mW | schematic, `signoff run` |
| start-up settling, 1 us and 100 us ramps | at most 10 us | 1.08 us | tt, 1 us | 1.08 us | schematic, `signoff run` |
| recovery from a forced dead state | at most 10 us (own row) | 0.27 us | ss_cold | 0.15 us | schematic, `signoff run` |
| link bit errors, power-up with 20 uA ambient | 0 | 0 | every corner | 0 | schematic, `signoff run` |

The stretch noise row (90 nA) is missed at ss_hot and ff_hot. It gates
nothing, and its attempts are recorded in `doc/design_notes.rst`.

The transimpedance at the five corners and the eye at tt are drawn in
`doc/zt_response.png` and `doc/eye_tt.png`, made by `make plots` from the
schematic through `signoff sim`.

The model rows (model bandwidth and its agreement with the transistors) are
not measured, because the Verilog-A model is not built. They stand in
`signoff/pending` with every other part not built yet, and the verdict is
SIGNOFF OPEN.

## Running it

The project needs the `signoff` command, ngspice 45 and the SKY130 kit under
`PDK_ROOT`, which this machine image provides. `signoff` is the project's
sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off.
On a fresh machine of that image, these two commands install the Python
packages and run the tests and the whole sign-off, as CI does:

```
python3 -m pip install pytest numpy
bash .ci/run
```

The Makefile runs parts of it while designing.

| target | what it runs |
|---|---|
| `make` | the ac and link benches at tt, printing Zt, bandwidth and bit errors |
| `make test` | the tests of the scripts (`python3 -m pytest -q tests`) |
| `make bench BENCH=ac CORNER=tt` | one bench at one corner through `signoff sim` |
| `make poles CORNER=tt` | the loop bench and the pole list of the main loop |
| `make tables CORNER=tt` | the gm/ID and delay tables under `build/tables/` |
| `make plots` | the ac and eye benches and the two PNG curves in `doc/` |
| `make signoff` | `signoff run signoff/gumtia.toml` |

`.ci/run` took 132 s of wall time on 8 cores in a clean clone with an empty
HOME: the tests about 44 s and the sign-off run about 85 s, most of it the
link bench's 60 us power-up transient and the ten mismatch samples of the step
bench at each corner. `make plots` needs matplotlib
(`python3 -m pip install matplotlib`), which CI does not use.

## Contents

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, the top level `gumtia.sp` and the wire loads |
| `benches/` | the ngspice decks, the eye and link scripts and the PRBS7 stimulus |
| `tools/` | device sweeps, gm/ID tables, pole finder, PRBS generator, ngspice readers |
| `signoff/` | the configuration, the copy of the locked limits and the pending list |
| `tests/` | pytest tests, their input cases and the planted faults |
| `doc/` | design notes, the plan review table and the device tables |
