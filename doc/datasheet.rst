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
normal gain. A pin driven high draws 3 to 5 uA (pd) or 2 to 4 uA (lg) from
its driver through the pull-down.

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
===============================  ======  ======  ======  ======

The five corners of the sign-off are tt (1.80 V, 27 C), ss_cold (1.62 V,
-40 C), ss_hot (1.62 V, 105 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V,
105 C). ``make crossings`` adds the twelve other combinations of ss and ff
devices, 1.62 and 1.98 V, -40 and 105 C, and low and high passives. Every
binding row is met at all sixteen, as given in the design notes.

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
Transimpedance at 1 MHz                   62.41      64.00      65.42      dBohm   extracted, ac
-3 dB bandwidth                           266.5      355.3      449.5      MHz     extracted, ac
Peaking                                   0.13       0.19       0.19       dB      extracted, ac
Main loop phase margin                    64.3       64.7       66.1       deg     extracted, loop
Input noise current, 1 to 200 MHz         61.9       74.2       89.0       nA rms  extracted, noise
Eye opening, PRBS7 at 400 Mb/s            93.9       94.3       98.8       %       extracted, eye
Offset 20 us after a 50 uA step                      1.46       1.75       mV      extracted, dcstep, sign-off row, 10 samples
Offset 20 us after a 50 uA step                      2.59       3.06       mV      extracted, make mismatch, 100 samples, worst
Offset, mean plus 3 sigma                            2.59       3.03       mV      extracted, make mismatch, 100 samples
ALC loop phase margin                     71.2       72.1       73.3       deg     extracted, alcloop
o1 common-mode loop phase margin          69.7       74.5       79.6       deg     extracted, cmfb
Input common-mode loop phase margin       82.4       86.9       89.0       deg     extracted, cmfb
Integrator phase margin                   76.6       80.7       83.2       deg     extracted, integ
Supply power, nominal                                6.18                  mW      extracted, power, tt only
Supply power, mean plus 3 sigma                      6.90                  mW      extracted, make mismatch, 30 samples
Start-up settling, 1 us supply ramp       3.77       5.81       8.31       us      extracted, startup
Recovery from a forced dead state         0.09       0.19       0.31       us      extracted, collapse
Bit errors, power-up with 20 uA ambient   0          0          0          bits    extracted, link, 254 bits
========================================  =========  =========  =========  ======  ===========================

The bandwidth is lowest at ss_hot, where R_F, the o1 capacitor and the bias
resistor are all high, and the noise highest at ff_hot. The sign-off row's
step offset is the largest of ten mismatch samples at each corner, with the
step into each input in turn. ``make mismatch`` runs 100 samples at tt and
ss_cold, whose worst and mean plus 3 sigma are the offset's maximum; its
30 power samples at tt give 6.74 mW at worst and 6.90 mW at mean plus 3 sigma.
The integrator bench runs the integrator from its schematic on the whole
receiver's outputs with the core extracted. With the 100 us ramp every corner
is settled by the end of the ramp. The specification's stretch noise figure,
90 nA, is met at every corner; its stretch bandwidth, 300 MHz, is missed at
ss_hot with 266.5 MHz.

4.2 Behavioural model
---------------------

``model/gumtia.va`` is compiled by ``make model``. The command bench
``model`` runs the block benches at each corner, fits the model's parameters
and compares the model's -3 dB bandwidth with the transistors', both from
``signoff run signoff/gumtia.toml``. The table gives them.

=========  ===========  ================  ===========  ============
Corner     Model BW     Transistor BW     Difference   Model Zt
           (MHz)        (MHz)             (%)          (dBohm)
=========  ===========  ================  ===========  ============
tt         354.5        355.3             0.24         64.08
ss_cold    337.6        341.5             1.15         65.02
ss_hot     266.5        266.5             0.01         65.51
ff_cold    449.5        449.6             0.02         62.48
ff_hot     384.6        382.1             0.66         62.92
=========  ===========  ================  ===========  ============

The specification asks for agreement within 10 % and a model bandwidth of at
least 200 MHz at every corner. The model's input noise over 1 to 200 MHz lies
between 0.5 nA under and 4.4 nA over the transistors', and its output noise
from 1 MHz to 10 GHz 12 to 16 % under theirs. Its parameters, their sources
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
tt       29.48         590.9           24.9  1.2e-137      5.64                 7.034
ss_cold  33.31         533.6           31.2  3.1e-214      4.51                 7.035
ss_hot   35.44         642.6           27.6  1.0e-167      5.10                 7.035
ff_cold  23.83         503.1           23.7  2.6e-124      5.94                 7.035
ff_hot   25.33         643.9           19.7  2.1e-86       7.15                 7.034
=======  ============  ==============  ====  ============  ===================  ================

The noise band to 10 GHz takes in the wideband noise of o2 and the followers,
which a limiting amplifier of finite bandwidth would cut. The model's
output noise is 12 to 16 % under the transistors' from 1 MHz to 10 GHz
(section 4.2), so on the transistors' noise Q would be about 15 % lower and
the sensitivity about 15 % higher.

Under the PRBS7 pattern of the eye bench at tt the model opens 31.56 mV
against the transistors' 31.28 mV (+0.9 %), 94.5 % of its swing against
94.3 %, and swings 36.85 mV peak-to-peak against 37.17 mV (-0.9 %), with the
core extracted.

5 Typical curves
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

.. figure:: core_layout.png

   The drawn core, from ``make picture``.

6 Application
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

7 Layout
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
                                         neutralising fingers inside the outer drains
gumtia_fbnet   33.0 x 63.6   2098        R_F units P N N P P N N P at the kit's 2.85 um
                                         width, C_F plates two a side in common centroid
=============  ============  ==========  ==================================================

The core covers 11,671 um2. The bias cell, the followers, the integrator and
the transconductor are not drawn. Their wiring to the core is an estimate of
0.15 fF/um over the planned floorplan (``cells/gumtia_wires.sp``).

8 Not characterised
===================

The following are not characterised, or only in part.

- Noise in the time domain. ngspice has no transient noise here, so the
  bit-error rate of section 4.3 is a Gaussian estimate from the model's eye
  and the model's ``.noise``.
- Mismatch beyond the step bench, which runs ten samples a corner in sign-off
  and a hundred at tt and ss_cold in ``make mismatch``, and the power bench,
  with 30 samples at tt there.
- The blocks that are not drawn (bias, followers, integrator, transconductor)
  and the routes between all cells, which carry estimated wire loads.
- The o2 pole of the fT doubler's own row at ss_cold, 4.18 GHz against
  4.5 GHz with Magic's extraction of the neutralising devices, and 4.72 GHz
  with their drains set to their own strips.
- The stretch bandwidth of 300 MHz, 266.5 MHz at ss_hot.
- Supply rejection, linearity at large signals, overload recovery beyond the
  50 uA ambient step, and electrostatic discharge protection.
