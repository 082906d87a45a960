=================
GUMTIA datasheet
=================

1 Description
=============

GUMTIA is a differential transimpedance amplifier for a photodiode receiver at
400 Mb/s, built from the 1.8 V devices, res_high_po resistors and
cap_mim_m3_1 capacitors of SKY130. It turns the complementary currents of a
differential photodiode into an output voltage difference with 64 dBohm of
transimpedance and 355 MHz of bandwidth at typical conditions, and cancels up
to 50 uA of ambient light on either input with a slow integrating loop. It
draws 6.18 mW from 1.8 V.

A PMOS-input folded-cascode first stage drives an fT-doubler second stage.
Two pairs of lvt source followers take the second stage's output, one driving
the cross-coupled R_F parallel C_F network back to the inputs, the other the
outputs. C_F places the phantom zero that sets the damping of the closed
loop, with a lead resistor on the first stage's capacitor. A resistor across
the outputs sets the output follower gain, so that R_F is larger for the same
transimpedance and the noise lower. The ambient-light loop integrates the
output difference, and a degenerated PMOS pair drives degenerated current
sinks on the inputs through a filtered fold. A beta-multiplier bias cell with
a start-up circuit sets every current, and a floor in it holds the
fT doubler's current at every corner.

Two host pins select the mode. pd powers the receiver down to nanoamperes
at tt while the photodiode keeps driving current, and lg selects a low gain
of 56 dBohm for the larger photocurrents of optical isolators and short
fibres, with an ambient range of 125 uA.

The figure shows the blocks and the main nets.

::

                      o1cm ┌──────────────── vcm1 (bias)
     inp ──┬──► STAGE1 ──o1──► FTD ──o2──┬──► FBBUF ──fb──┬── fbcm ──► FTD tail (vs vicm)
     inn ──┤   (PMOS pair,    (fT        │   (lvt SF)     │
           │    folded,        doubler,  │                ▼
           │    R loads,       neutral.) └──► OUTBUF ──► outp/outn (100 fF)
           │    o1 CMFB)                                         │
           │◄──────────── FBNET: R_F ‖ C_F, inp─fbn, inn─fbp ◄───┘ (fb)
           │◄── ALCGM (degenerated, sinks DC) ◄── vint ── INTEG (Miller, vs vref) ◄── outp/outn
     BIAS (beta multiplier + start-up): vbp vbn vbc vcm1 vicm vref ──► every block

2 Pins
======

The table lists the pins of the subcircuit ``gumtia`` in ``cells/gumtia.sp``.

======  =========  ============================================================
Pin     Direction  Function
======  =========  ============================================================
inp     input      photodiode current input, DC level set inside near 0.64 V
inn     input      complementary photodiode current input
outp    output     output, rises with current into inp
outn    output     complementary output
pd      input      power-down, CMOS level from vss to vdd, weak pull-down inside:
                   low runs the receiver, high powers it down
lg      input      gain, CMOS level from vss to vdd, weak pull-down inside: low
                   selects the normal gain, high the low gain
vdd     supply     1.62 to 1.98 V
vss     supply     ground, also the substrate of every device
======  =========  ============================================================

An open pd or lg pin is pulled to vss, which leaves the receiver on and in
normal gain. A pin driven high draws 1.8 to 7.0 uA (pd, section 5.1) from
its driver through the pull-down, and lg, whose pull-down is twice as long,
about half as much at the same corner.

3 Operating conditions
======================

The receiver is specified and simulated over the conditions below. The
corners pair slow devices with the low supply and high passives, and fast
devices with the high supply and low passives.

===============================  ======  ======  ======  ======
Condition                        Min     Typ     Max     Unit
===============================  ======  ======  ======  ======
Supply vdd                       1.62    1.80    1.98    V
Junction temperature             -40     27      105     C
Photodiode capacitance, each             0.3             pF
Load on each output                      100             fF
Signal current, each input               20              uA pp
Ambient current, either input    0               50      uA
Signal current, low gain                 50              uA pp
Ambient current, low gain        0               125     uA
===============================  ======  ======  ======  ======

The five corners of the sign-off are tt (1.80 V, 27 C), ss_cold (1.62 V,
-40 C), ss_hot (1.62 V, 105 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V,
105 C). ``make crossings`` adds the twelve other combinations of ss and ff
devices, 1.62 and 1.98 V, -40 and 105 C, and low and high passives. Every
binding row is met at all sixteen, as given in the design notes. Over the
sixteen points the receiver draws 3.91 to 10.95 mW in normal gain and 4.02
to 11.32 mW in low gain, highest with low passives at 1.98 V and 105 C, which
a host's supply budget must allow (``signoff sim crossings/gumtia_crossings.toml
power`` at every point).

4 Electrical characteristics
============================

4.1 Receiver
------------

The table gives the worst and best value over the five corners and the value
at tt. Unless the source column says otherwise, every figure comes from
``signoff run signoff/gumtia.toml`` with the core (first stage, fT doubler and
feedback network) simulated from its extracted layout and the other blocks
from their schematics. The bench that makes each figure is named in
``signoff/gumtia.toml``.

========================================  =========  =========  =========  ======  ===========================
Parameter                                 Min        Typ (tt)   Max        Unit    Source
========================================  =========  =========  =========  ======  ===========================
Transimpedance at 1 MHz                   62.40      64.00      65.42      dBohm   extracted, ac
-3 dB bandwidth                           266.8      355.4      449.4      MHz     extracted, ac
Peaking                                   0.24       0.32       0.33       dB      extracted, ac
Main loop phase margin                    62.4       62.8       64.2       deg     extracted, loop
Input noise current, 1 to 200 MHz         62.2       74.4       89.3       nA rms  extracted, noise
Eye opening, PRBS7 at 400 Mb/s            92.9       93.2       98.6       %       extracted, eye
Offset 20 us after a 50 uA step                      1.64       1.96       mV      extracted, dcstep, sign-off row, 10 samples
Offset 20 us after a 50 uA step                      2.84       3.48       mV      extracted, make mismatch, 100 samples, worst
Offset, mean plus 3 sigma                            2.86       3.42       mV      extracted, make mismatch, 100 samples
ALC loop phase margin                     70.5       71.5       72.8       deg     extracted, alcloop
o1 common-mode loop phase margin          69.7       74.5       79.7       deg     extracted, cmfb
Input common-mode loop phase margin       82.0       86.7       88.9       deg     extracted, cmfb
Floor clamp loop phase margin             78.9       89.3       91.8       deg     extracted, floor, clamp held engaged
Integrator phase margin                   76.7       80.8       83.2       deg     extracted, integ
Output common mode at rest                0.401      0.748      0.956      V       extracted, power
Supply power, nominal                                6.18                  mW      extracted, power, tt only
Supply power, mean plus 3 sigma                      6.83                  mW      extracted, make mismatch, 30 samples
Start-up settling, 1 us supply ramp       0.30       0.48       1.08       us      extracted, startup
Recovery from a forced dead state         0.08       0.19       0.31       us      extracted, collapse
Bit errors, power-up with 20 uA ambient   0          0          0          bits    extracted, link, 254 bits
========================================  =========  =========  =========  ======  ===========================

The bandwidth is lowest at ss_hot, where R_F, the o1 capacitor and the bias
resistor are all high, and the noise highest at ff_hot. The sign-off row's
step offset is the largest of ten mismatch samples at each corner, with the
step into each input in turn. ``make mismatch`` runs 100 samples at tt and
ss_cold, whose worst and mean plus 3 sigma are the offset's maximum; its
30 power samples at tt give 6.66 mW at worst and 6.83 mW at mean plus 3 sigma.
The integrator bench runs the integrator from its schematic on the whole
receiver's outputs with the core extracted. With the 100 us ramp every corner
is settled by the end of the ramp. The integrator is held as a follower of
vref while the bias comes up, so the ambient-light loop starts at its
resting point. The floor clamp rests off at tt and at the cold corners, and
its bench lifts the chain level 20 mV over the floor there to measure it.
The output common mode spans 0.356 to 1.044 V over the sixteen points. The
specification's stretch noise figure, 90 nA, is met at every corner; its
stretch bandwidth, 300 MHz, is missed at ss_hot with 266.8 MHz.

4.2 Behavioural model
---------------------

``model/gumtia.va`` is compiled by ``make model``. The command bench
``model`` runs the block benches at each corner, fits the model's parameters
and compares the model's -3 dB bandwidth with the transistors', both from
``signoff run signoff/gumtia.toml``. The table gives them.

=========  ==========  ===========  ==========  ==========  ===========  ==========
Corner     Model BW    Transistor   Difference  Low-gain    Transistor   Difference
           (MHz)       BW (MHz)     (%)         model BW    BW (MHz)     (%)
                                                (MHz)
=========  ==========  ===========  ==========  ==========  ===========  ==========
tt         354.3       355.4        0.33        522.4       530.3        1.50
ss_cold    339.9       342.7        0.83        536.8       563.1        4.66
ss_hot     266.7       266.8        0.02        391.9       392.7        0.20
ff_cold    447.9       449.4        0.32        653.3       664.7        1.71
ff_hot     381.2       380.5        0.18        534.4       529.7        0.89
=========  ==========  ===========  ==========  ==========  ===========  ==========

The specification asks for agreement within 10 % and a model bandwidth of at
least 200 MHz at every corner; the low-gain columns are the receiver's own
row, run with lg high and the block benches in low gain. The model carries
the feedback follower's output resistance, 150 to 210 ohm in normal gain and
139 to 199 ohm in low gain, in series with R_F parallel C_F. The model's
input noise over 1 to 200 MHz lies between 0.3 nA under and 4.3 nA over the
transistors' in normal gain. Its parameters, their sources
and the noise comparison are in section 9 of the design notes.

4.3 Bit-error rate estimate
---------------------------

``make eyes`` runs the behavioural model with the parameters of each corner
under PRBS15 at 400 Mb/s, 20 uA peak-to-peak on each input and 20 uA of
ambient light on inp, through the 0.3 pF photodiode capacitance. It takes the
vertical eye opening at the best sampling phase over bits 32 to 32766, and
the rms output noise from the model's ``.noise`` from 10 kHz to 10 GHz. The
bit-error rate is an estimate, 0.5 erfc(Q / sqrt 2) with
Q = opening / (2 noise), since ngspice has no transient noise here. The
sensitivity is the peak-to-peak current on each input for an estimated
bit-error rate of 1e-12 (Q = 7.034), scaled through the model and confirmed
by a run at that amplitude, whose Q is in the last column. The table gives
the results of ``make eyes``.

=======  ============  ==============  ====  ============  ===================  ================
Corner   Opening (mV)  Noise (uV rms)  Q     BER estimate  Sensitivity (uA pp)  Q at sensitivity
=======  ============  ==============  ====  ============  ===================  ================
tt       29.14         622.7           23.4  2.3e-121      6.01                 7.034
ss_cold  33.01         559.4           29.5  1.2e-191      4.77                 7.035
ss_hot   35.13         682.1           25.8  1.5e-146      5.46                 7.035
ff_cold  23.65         527.3           22.4  1.1e-111      6.27                 7.035
ff_hot   25.04         677.7           18.5  1.7e-76       7.62                 7.034
=======  ============  ==============  ====  ============  ===================  ================

The noise band to 10 GHz takes in the wideband noise of o2 and the followers,
which a limiting amplifier of finite bandwidth would cut. The model's
output noise is 8 to 11 % under the transistors' from 1 MHz to 10 GHz (the
model bench at each corner), so on the transistors' noise Q would be about
10 % lower and the sensitivity about 10 % higher.

Under the PRBS7 pattern of the eye bench at tt the model opens 31.20 mV
against the transistors' 31.23 mV (-0.1 %), 92.6 % of its swing against
93.2 %, and swings 38.17 mV peak-to-peak against 38.00 mV (+0.4 %), with the
core extracted.

5 Modes
=======

5.1 Power-down
--------------

With pd high the beta multiplier's gates are held at their off rails and its
start node low, every mirror gate is taken to its rail, the fT doubler's
common-mode amplifier loses its tail, and both follower pairs lose their
drain supply. Pull-downs then hold fb and the outputs at vss, and fb carries
the photocurrent, so the inputs sit at I R_F above vss. The integrator is
reset to a follower of vref, and on release the start-up brings the bias up
as after a supply ramp, with vint held at vref until the bias is up. The
table gives the figures in power-down and after release, every one from
``signoff run signoff/gumtia.toml`` at the five corners with the core
extracted. The standby bench drives 175 uA into inp and 50 uA into inn from
the photodiode's own supply, with lg high.

========================================  =========  =========  =========  ======  ==================================
Parameter                                 Min        Typ (tt)   Max        Unit    Source
========================================  =========  =========  =========  ======  ==================================
Supply current, 10 us after pd rises      0.003      0.014      4.00       uA      standby
Current into a driven pd pin              1.8        3.5        7.0        uA      standby
Highest input level in power-down         0.057      0.075      0.102      V       standby
Highest fb level in power-down            0.022      0.032      0.050      V       standby
Offset 20 us after release, 0 or 50 uA               1.67       1.67       mV      release, pulses of 2 us and 1 ms
Time to 5 mV after release, 50 uA         3.6        6.5        9.4        us      release
Settling after a held supply ramp         0.64       0.88       1.25       us      startup, pd released 5 us after it
Bit errors after release                  0          0          0          bits    pdlink, 127 bits
========================================  =========  =========  =========  ======  ==================================

The standby current is leakage, most of it in the first stage's tail at
ff_hot. The bias cell draws at most 0.08 uA and the fT doubler at most 0.007 uA
there (``standbybudget``). With 50 uA of ambient the ambient-light loop
starts from its resting point at vref and takes the ambient again after
release, which sets the time to 5 mV. The power-down link bench powers the
receiver down for 2 us in the middle of a PRBS7 pattern with 20 uA of
ambient, the pattern and the ambient flowing throughout, and decides 127 bits
20 us after release.

5.2 Low gain
------------

With lg high three more branches of R_F's units, each between two lvt
switches, join R_F on each side, and further sink units join the ambient
sinks. The feedback follower's output resistance stays in series with the
network, so the transimpedance falls by 8 dB. The table gives the low-gain
figures from ``signoff run signoff/gumtia.toml`` at the five corners with
the core extracted.

========================================  =========  =========  =========  ======  ==================================
Parameter                                 Min        Typ (tt)   Max        Unit    Source
========================================  =========  =========  =========  ======  ==================================
Transimpedance at 1 MHz                   54.20      55.91      57.43      dBohm   ac
-3 dB bandwidth                           392.7      530.3      664.7      MHz     ac
Peaking                                   0.18       0.47       0.86       dB      ac
Main loop phase margin                    56.4       60.5       64.2       deg     loop
Input noise current, 1 to 200 MHz         134.7      158.9      190.4      nA rms  noise
Eye opening, PRBS7, 50 uA pp              92.6       97.0       99.8       %       eye
Offset 20 us after a 125 uA step                     1.64       1.99       mV      dcstep, 10 samples
ALC loop phase margin                     71.0       71.7       73.6       deg     alcloop
Supply power                                         6.38                  mW      power, tt only
Feedback follower output resistance       139        168        199        ohm     model, followers bench
Model bandwidth against the transistors'  0.20       1.50       4.66       %       model
========================================  =========  =========  =========  ======  ==================================

The low-gain ambient range is 125 uA on either input. The further sinks
carry 2.57 times the normal sinks' current at the same density, so the
low-gain ambient-light loop crosses over near the normal one. The
common-mode loops keep 69.7 degrees (o1) and 80.7 degrees (input) at worst.

5.3 Gain changes
----------------

lg may change while the receiver runs with up to 50 uA of ambient on
either input, inside the range of both gains. The step in the cancelling
current then leaves 24 to 39 mV of output difference, which the ambient-light
loop takes within 2.5 to 7.2 us. The table gives the toggle figures at the
five corners (``toggle`` and ``togglelink``).

========================================  =========  =========  =========  ======  ==================================
Parameter                                 Min        Typ (tt)   Max        Unit    Source
========================================  =========  =========  =========  ======  ==================================
Offset 20 us after an lg edge, 50 uA                 0.16       0.31       mV      toggle, both directions
Peak output difference after the edge     24.1       30.2       38.9       mV      toggle
Bit errors, PRBS7 through an lg edge      0          0          0          bits    togglelink, 127 bits
========================================  =========  =========  =========  ======  ==================================

Leaving low gain with more ambient than the normal gain takes, 50 uA, is
outside the operating conditions: the normal sinks cannot cancel it, and the
output keeps an offset until the ambient falls inside their range.

6 Supply rejection and overload
===============================

``make psrr`` drives vdd with a small signal and reads the differential
output per volt of supply ripple, under the ten fixed-seed mismatch samples
of the step row (the nominal circuit is symmetric and rejects it exactly),
with the core extracted. The table gives the worst and median of the samples
in dB.

=======  ======  =========  =======  =====  ======  =======  ========  ============
Corner   Gain    Statistic  0.1 MHz  1 MHz  10 MHz  100 MHz  1000 MHz  Band maximum
=======  ======  =========  =======  =====  ======  =======  ========  ============
ss_cold  low     worst      -40.3    -45.8  -53.7   -45.6    -30.8     -30.5
ss_cold  low     median     -44.4    -47.7  -62.3   -52.9    -40.9     -40.5
ss_cold  normal  worst      -40.7    -46.2  -57.3   -44.4    -33.5     -33.5
ss_cold  normal  median     -43.7    -47.6  -65.7   -54.1    -43.2     -43.1
tt       low     worst      -40.3    -44.2  -55.1   -46.8    -32.8     -32.5
tt       low     median     -43.9    -45.9  -60.4   -55.2    -42.3     -41.9
tt       normal  worst      -41.7    -45.6  -61.4   -44.3    -35.6     -34.5
tt       normal  median     -43.7    -46.1  -64.1   -54.8    -44.8     -43.0
=======  ======  =========  =======  =====  ======  =======  ========  ============

The rejection is poorest above 100 MHz, where the mismatch of the followers
and the fT doubler's loads passes supply ripple at the outputs' own
bandwidth.

``make overload`` runs the eye bench with the input amplitude swept, the
mean current equal to half the peak-to-peak current, with the core
extracted. The table gives the vertical opening as a percentage of the mean
swing, which goes negative when the eye closes.

=============  ===========  ==============  ============  ===============  =======  ==========
Input (uA pp)  ff_hot, low  ff_hot, normal  ss_cold, low  ss_cold, normal  tt, low  tt, normal
=============  ===========  ==============  ============  ===============  =======  ==========
10             97.5         95.1            92.7          93.0             97.2     93.3
20             97.4         95.1            92.8          92.9             97.1     93.2
50             97.3         95.0            92.6          92.3             97.0     93.0
100            97.1         94.6            92.6          90.3             97.0     91.0
200            97.4         91.0            94.0          19.9             99.3     73.8
400            96.7         66.4            -108.5        -94.4            77.1     0.1
=============  ===========  ==============  ============  ===============  =======  ==========

The normal eye distorts above 100 uA pp per input, where the outputs
approach their followers' swing and the ambient-light loop meets the end of
its range. It falls to 20 % at 200 uA pp at ss_cold and closes at 400 uA pp
at ss_cold and tt. Low gain holds more than 90 %
up to 200 uA pp at every corner run and 77 % at 400 uA pp at tt; at 400 uA pp
the mean current of 200 uA is past the low-gain ambient range, and the eye
closes at ss_cold.

7 Typical curves
================

Each curve is drawn by ``make plots`` (``tools/plots.py``) or ``make eyes``
from fresh ``signoff sim`` runs with the core extracted, except the model's
eyes, which come from the model.

.. figure:: zt_response.png

   Transimpedance at the five corners (``signoff sim signoff/gumtia.toml ac``).

.. figure:: noise_density.png

   Input-referred noise current density at the five corners
   (``signoff sim signoff/gumtia.toml noise``).

.. figure:: eye_tt.png

   Eye at 400 Mb/s, PRBS7, tt (``signoff sim signoff/gumtia.toml eye --corner tt``).

.. figure:: model_eye_prbs15.png

   Model eye at 400 Mb/s, PRBS15, 20 uA ambient on inp, tt (``make eyes``).

.. figure:: eye_model_prbs7.png

   PRBS7 eye of the model over that of the transistors with the core
   extracted, tt (``make eyes``).

.. figure:: step_response.png

   Output difference and integrator level after a 50 uA ambient step into
   inp at tt (``signoff sim signoff/gumtia.toml dcstep --corner tt --samples 0``).

.. figure:: startup.png

   Start-up on a 1 us supply ramp at tt
   (``signoff sim signoff/gumtia.toml startup --corner tt --at ramp=1u``).

.. figure:: psrr.png

   Differential output per volt of supply ripple, worst and median of ten
   mismatch samples, tt and ss_cold in both gains (``make psrr``).

.. figure:: overload.png

   Eye opening against input amplitude in both gains at tt, ss_cold and
   ff_hot (``make overload``).

.. figure:: core_layout.png

   The drawn core, from ``make picture``.

8 Application
=============

The benches drive the inputs as a differential photodiode does: each input
receives a photocurrent from a source of 0.3 pF, the two in antiphase about
a common mean. Two photodiodes, or the two halves of a split one, with their
anodes on inp and inn and their cathodes on a positive bias such as vdd,
give that drive, and the receiver sinks their mean current. The inputs sit
at 0.64 V at tt, 0.32 V at ss_cold and 0.81 V at ff_hot, so cathodes on vdd
see 1.16, 1.30 and 1.17 V of reverse bias there.

Ambient light raises the mean current of an input. The ambient-light loop
takes up to 50 uA on either input, settles within about 7 us of a step at tt
(read from the step curve of section 5) and leaves an offset of at most
3.06 mV at the outputs 20 us after it in 100 mismatch samples. Its crossover
lies between 43 and 81 kHz over the corners (alcloop bench), so patterns with
long runs of equal bits, such as PRBS15, pass with little baseline wander
(section 4.3).

The outputs sit at 0.75 V at tt, 0.40 V at ss_cold and 0.95 V at ff_hot, and
drive 100 fF each, with 1.8 kohm across them inside the block. They are meant for a limiting amplifier on the same die,
which is not part of this block and is not characterised here.

9 Layout
========

The core is drawn by ``layout/core.py`` with gdstk and checked by KLayout and
Magic DRC and by Netgen LVS in its own configurations. The table gives the
cells.

=============  ============  ==========  ==================================================
Cell           Size (um)     Area (um2)  Matching
=============  ============  ==========  ==================================================
gumtia_stage1  100.0 x 83.8  8377        input pair in 16 fingers ABBA ABBA with dummies,
                                         sinks and cascodes mirrored about the axis, o1
                                         capacitor split into two cross-connected plates,
                                         each with its lead resistor
gumtia_ftd     49.5 x 24.2   1196        one lvt row in common-centroid periods,
                                         neutralising fingers inside the outer drains,
                                         the common-mode amplifier's tail switch in an
                                         n-well of its own beside it
gumtia_fbnet   153.8 x 75.5  11618       R_F and the low-gain branches in two halves of
                                         16 units of the kit's 2.85 um width mirrored
                                         about the axis, R_F beside the C_F plates, the
                                         four C_F plates in a row between the halves,
                                         the lvt switch rows above and below them
=============  ============  ==========  ==================================================

The core covers 21,191 um2, most of it the feedback network with its
low-gain branches. The bias cell, the followers, the integrator and the
transconductor are not drawn. Their wiring to the core is an estimate of
0.15 fF/um over the planned floorplan (``cells/gumtia_wires.sp``).

10 Not characterised
====================

The following are not characterised, or only in part.

- Noise in the time domain. ngspice has no transient noise here, so the
  bit-error rate of section 4.3 is a Gaussian estimate from the model's eye
  and the model's ``.noise``.
- Mismatch beyond the step bench, which runs ten samples a corner in sign-off
  in both gains and a hundred at tt and ss_cold in ``make mismatch``, the
  power bench, with 30 samples at tt there, the start-up bench, with ten at
  ss_cold, and the supply rejection of section 6.
- The blocks that are not drawn (bias, followers, integrator, transconductor)
  and the routes between all cells, which carry estimated wire loads.
- The o2 pole of the fT doubler's own row at ss_cold, 4.18 GHz against
  4.5 GHz with Magic's extraction of the neutralising devices, and 4.72 GHz
  with their drains set to their own strips.
- The stretch bandwidth of 300 MHz, 266.8 MHz at ss_hot.
- Low gain at the crossings of the ranges with low passives and slow devices:
  the low-gain main loop keeps 47.9 degrees at ss, 1.62 V, -40 C and 48.6
  degrees at ss, 1.98 V, -40 C, under the 50 degrees that it keeps at the five
  corners (``make crossings``).
- The release from a held supply ramp at ff, 1.98 V, 105 C with high
  passives, 6.96 us against 0.5 to 1.3 us at the other fifteen points.
- Linearity at large signals beyond the overload curve of section 6, and
  electrostatic discharge protection.
