=================
GUMTIA datasheet
=================

1 Description
=============

GUMTIA is a differential transimpedance amplifier for a photodiode receiver at
400 Mb/s, built from the 1.8 V devices, res_high_po resistors and
cap_mim_m3_1 capacitors of SKY130. It turns the complementary currents of a
differential photodiode into an output voltage difference with 64 dBohm of
transimpedance and 395 MHz of bandwidth at typical conditions, and cancels up
to 50 uA of ambient light on either input with a slow integrating loop. It
draws 6.85 mW from 1.8 V.

A PMOS-input folded-cascode first stage drives an fT-doubler second stage.
Two pairs of lvt source followers take the second stage's output, one driving
the cross-coupled R_F parallel C_F network back to the inputs, the other the
outputs. C_F places the phantom zero that sets the damping of the closed
loop. The ambient-light loop integrates the output difference and steers a
degenerated PMOS pair folded into current sinks on the inputs. A
beta-multiplier bias cell with a start-up circuit sets every current.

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
inp     input      photodiode current input, DC level set inside near 0.65 V
inn     input      complementary photodiode current input
outp    output     output, rises with current into inp
outn    output     complementary output
vdd     supply     1.62 to 1.98 V
vss     supply     ground, also the substrate of every device
======  =========  ============================================================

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
105 C). ``make crossings`` adds four crossings of those ranges, given in the
design notes.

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
Transimpedance at 1 MHz                   62.48      64.16      65.55      dBohm   extracted, ac
-3 dB bandwidth                           258.9      395.0      496.4      MHz     extracted, ac
Peaking                                   0.00       0.35       0.44       dB      extracted, ac
Main loop phase margin                    55.3       58.6       66.5       deg     extracted, loop
Input noise current, 1 to 200 MHz         76.7       92.9       117.6      nA rms  extracted, noise
Eye opening, PRBS7 at 400 Mb/s            94.8       95.7       99.7       %       extracted, eye
Offset 20 us after a 50 uA step                      1.90       2.13       mV      extracted, dcstep, 10 samples
ALC loop phase margin                     71.4       71.9       73.5       deg     extracted, alcloop
o1 common-mode loop phase margin          69.7       74.6       79.4       deg     extracted, cmfb
Input common-mode loop phase margin       82.7       87.2       92.6       deg     extracted, cmfb
Integrator phase margin                   77.3       81.2       83.6       deg     schematic, integ
Supply power                                         6.85                  mW      extracted, power, tt only
Start-up settling, 1 us supply ramp       2.40       4.07       6.24       us      extracted, startup
Recovery from a forced dead state         0.09       0.18       0.36       us      extracted, collapse
Bit errors, power-up with 20 uA ambient   0          0          0          bits    extracted, link, 254 bits
========================================  =========  =========  =========  ======  ===========================

The bandwidth is lowest at ss_hot, where R_F, the o1 capacitor and the bias
resistor are all high, and the noise highest at ff_hot. The step offset is
the largest of ten mismatch samples at each corner, with the step into each
input in turn. With the 100 us ramp every corner is settled by the end of the
ramp. The specification's stretch figures, 300 MHz of bandwidth and 90 nA of
noise, are missed at ss_hot and ff_hot.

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
tt         385.8        395.0             2.3          64.26
ss_cold    379.9        395.4             3.9          65.02
ss_hot     256.8        258.9             0.8          65.68
ff_cold    486.7        496.4             2.0          62.56
ff_hot     346.1        344.7             0.4          63.08
=========  ===========  ================  ===========  ============

The specification asks for agreement within 10 % and a model bandwidth of at
least 200 MHz at every corner. The model's input noise over 1 to 200 MHz lies
between 0.2 nA under and 6.4 nA over the transistors', and its output noise
from 1 MHz to 10 GHz 8 to 11 % under theirs. Its parameters, their sources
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
tt       30.20         811.9           18.6  1.8e-77       7.57                 7.034
ss_cold  33.50         742.9           22.5  7.0e-113      6.24                 7.035
ss_hot   36.03         823.8           21.9  2.7e-106      6.43                 7.034
ff_cold  24.19         670.8           18.0  5.5e-73       7.80                 7.035
ff_hot   25.66         799.7           16.0  3.1e-58       8.77                 7.034
=======  ============  ==============  ====  ============  ===================  ================

The noise band to 10 GHz takes in the wideband noise of o2 and the followers,
which a limiting amplifier of finite bandwidth would cut. At tt the model's
output noise is 157.1 uV rms up to 200 MHz and 549.3 uV up to 1 GHz, from
the same noise deck run over those bands, against 811.9 uV up to 10 GHz. The
model's output noise is 8 to 11 % under the transistors' from 1 MHz to
10 GHz (section 4.2), so on the transistors' noise Q would be about 10 %
lower and the sensitivity about 10 % higher.

Under the PRBS7 pattern of the eye bench at tt the model opens 32.30 mV
against the transistors' 31.98 mV (+1.0 %), 95.2 % of its swing against
95.7 %, and swings 38.01 mV peak-to-peak against 38.90 mV (-2.3 %), with the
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
at 0.65 V at tt, 0.33 V at ss_cold and 0.96 V at ff_hot, so cathodes on vdd
see 1.15, 1.29 and 1.02 V of reverse bias there.

Ambient light raises the mean current of an input. The ambient-light loop
takes up to 50 uA on either input, settles within about 8 us of a step at tt
(read from the step curve of section 5) and leaves an offset of at most
2.13 mV at the outputs 20 us after it. Its crossover lies
between 44 and 77 kHz over the corners (alcloop bench), so patterns with
long runs of equal bits, such as PRBS15, pass with little baseline wander
(section 4.3).

The outputs sit at 0.70 V at tt, 0.36 V at ss_cold and 1.04 V at ff_hot, and
drive 100 fF each. They are meant for a limiting amplifier on the same die,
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
                                         capacitor split into two cross-connected plates
gumtia_ftd     49.5 x 24.2   1196        one lvt row in common-centroid periods,
                                         neutralising fingers inside the outer drains
gumtia_fbnet   33.0 x 59.3   1956        R_F units P N N P P N N P at the kit's 2.85 um
                                         width, C_F plates two a side in common centroid
=============  ============  ==========  ==================================================

The core covers 11,529 um2. The bias cell, the followers, the integrator and
the transconductor are not drawn. Their wiring to the core is an estimate of
0.15 fF/um over the planned floorplan (``cells/gumtia_wires.sp``).

8 Not characterised
===================

The following are not characterised, or only in part.

- Noise in the time domain. ngspice has no transient noise here, so the
  bit-error rate of section 4.3 is a Gaussian estimate from the model's eye
  and the model's ``.noise``.
- Mismatch beyond the step bench, which runs ten samples a corner in sign-off
  and a hundred at tt and ss_cold in ``make mismatch``.
- The blocks that are not drawn (bias, followers, integrator, transconductor)
  and the routes between all cells, which carry estimated wire loads.
- The o2 pole of the fT doubler's own row at ss_cold, 4.42 GHz against
  4.5 GHz with Magic's extraction of the neutralising devices.
- The crossing ff, 1.62 V, 105 C with high passives, where the bandwidth is
  170.2 MHz and the noise 140.1 nA (``make crossings``).
- Supply rejection, linearity at large signals, overload recovery beyond the
  50 uA ambient step, and electrostatic discharge protection.
