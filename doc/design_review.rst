======================
GUMTIA plan review
======================

1 Findings of the plan review
=============================

The plan was reviewed before design, and each finding was fixed in the plan.
The table gives each finding, its severity, the fix and the bench or run that
covers it, with the result at tt from ``signoff run signoff/gumtia.toml`` on
the schematic of the first circuit. The same benches still cover each
finding, and their present figures, with the core extracted, are in the
README, in section 3 and in ``doc/design_notes.rst``.

===  =========  ===============================  ===============================  ==============================  ==========================
ID   Severity   Failing case                     Fix                              Covered by                      Result at tt
===  =========  ===============================  ===============================  ==============================  ==========================
DR1  serious    three non-dominant poles at      C_T counted with C_F, poles      ``loop.pm_deg``,                PM 57.1 deg, peaking
                3 times crossover left 17 to     above crossover held to          ``ac.peaking_db``,              0.57 dB, higher poles at
                42 deg of margin                 about 10 deg                     ``make poles``                  4.0 GHz (Q 0.61) and
                                                                                                                  7.0 GHz for 11 deg
DR2  serious    fT doubler off, inputs high,     o1 and input common-mode         ``startup.settle_us`` at both   1.08 us (1 us ramp),
                pair starved, o1 low: a dead     loops; start-up row checks       ramps, ``link.bit_errors``      0 us (100 us ramp),
                state that holds itself          levels, not only current         from 0 V, ``cmfb``              0 bit errors, CM loops
                                                                                                                  83.0 and 88.6 deg
DR3  serious    o1 level as a small difference   o1 common-mode loop on the       ``cmfb.o1_pm_deg``, o1 level    83.0 deg, o1 drop
                of large currents drove o1       fold sinks                       of ``power`` at tt and of a     0.452 V against vcm1
                above VDD                                                         corner operating-point run      0.450 V
DR4  serious    input level 0.07 to 0.33 V       input common-mode loop against   start-up windows at every       vi 0.688 V, vicm
                under the ALC floor at the       vicm, a replica of the input     corner, ``power`` level print,  0.712 V; crossings not
                crossings                        device                           ``make crossings``              run (pending)
DR5  minor      T0 of 10 to 15 did not follow    T0 about 30, o1 MIM from         loop gain printed by ``loop``   T0 27.5 dB (24); 24.2 to
                from the DC plan                 GBW = T0 pA                                                      29.2 dB over corners
DR6  minor      fT doubler credited with a       its real role stated, both       ``loop.pm_deg`` at every        55.4 deg worst (ss_cold)
                faster non-dominant pole         drains counted at o2             corner
DR7  minor      vint needed 0.5 V and the ALC    Gm >= 83 uA/V per side, sinks    ``dcstep.offset_mv``, 10        2.4 mV worst of 10; 6.6 mV
                budget could not sink 50 uA      at 35 uA, vint within 0.3 V      samples a corner, vint print    at ss_cold
DR8  minor      Zt centre and noise shares       Zt centred at 64.05 dBohm,       ``ac.zt_1meg_dbohm``,           64.13 dBohm, 89.9 nA
                left too little room             noise re-split                   ``noise.in_rms_na``
DR9  minor      CI time of four configurations   faults aimed at short benches    wall time of ``.ci/run`` in     132 s
                with faults at 21 to 30 min                                       the README
===  =========  ===============================  ===============================  ==============================  ==========================

2 Cases of the second plan review
=================================

Three more cases were found by reading the plan. Each was run in the shortest
simulation that shows it, and each held for the plan as written.

===  ======================================  ======================================  ==============================================
No.  Case                                    Status in the design                    Run and result
===  ======================================  ======================================  ==============================================
1    Second stable state with the pair and   Already handled in the circuit, since   ``collapse`` bench at every corner, its own row
     the fT doubler off: fixed fold sinks    the whole fold-sink current is under    ``startup_collapsed`` (at most 10 us). Held in
     larger than the pair current pull o1    the o1 CMFB and falls with o1. Added    the dead state (o1 0.23 V, o2 and the inputs
     down and keep the doubler off           to the benches: a forced dead state     high at tt), it recovers in 0.15 us at tt and
                                             and level windows at both ramps         0.27 us at worst (ss_cold)
2    Constant-gm bias moves I R with         Already handled: the input loop holds   Start-up windows at every corner. vi is 0.44 V
     temperature, so a fixed R2 I2 makes     vi at vicm, and R2 I2 takes up the      at ss_cold and 0.54 V at ss_hot, above the
     the input level clash at ss_cold and    drift (0.25 to 0.35 V over corners).    0.30 V floor, with 0.17 V across the PMOS
     ss_hot                                  Every level is bounded at ss_hot too    tail at ss_cold
3    The start-up row passes a bias that     Fixed in the bench: settling is         A scratch copy with the start-up injectors
     never starts, since the final current   measured against the operating point    removed printed no figure at tt and ss_cold at
     is leakage and settles at once          found by ``op`` at full supply, which   both ramps, so the row fails
                                             must exceed 1.5 mA, and no figure is
                                             printed if the current or a level
                                             never settles
===  ======================================  ======================================  ==============================================

3 Findings of the circuit review
================================

The first circuit that met every binding row on the schematic was reviewed
again as netlists and waveforms, at the crossings and under a longer mismatch
run. The table gives each finding, its severity, the fix and the run that
covers it, with its result. Unless a row names another run, results are from
``signoff run signoff/gumtia.toml`` with the core (gumtia_stage1, gumtia_ftd and
gumtia_fbnet) drawn and extracted and the other blocks as schematics.

====  =========  ===============================  ===============================  ==============================  ===============================
ID    Severity   Failing case                     Fix                              Covered by                      Result
====  =========  ===============================  ===============================  ==============================  ===============================
DR10  serious    50 uA into inn drove vint to     ALC pair made pfet_01v8_lvt,     ``dcstep`` steps inp and inn    worst offset 2.1 mV of 50
                 0.02 to 0.22 V at ss_cold, into  so vref moves up to 0.57 V at    in turn, worse of the two as    samples; in ``make mismatch``
                 the integrator's lower rail      ss_cold from its own replica     ``offset_mv``, 10 samples at    vint rests at 0.50 to 0.62 V
                                                                                   every corner                    at ss_cold and falls to 0.25 V
                                                                                                                   at the lowest
DR11  serious    transconductor compressed in     sinks stand at 43 uA at tt       ``make mismatch``, 100 samples  ss_cold 7.6 mV worst, 6.0 mV
                 the tail of the mismatch         instead of 35 uA and take up to  each way at tt and ss_cold      mean plus 3 sigma; tt 2.9 and
                 spread, 24 mV worst              70 uA at ss_cold, 2.0 kohm sink                                  2.7 mV
                                                  degeneration
DR12  serious    about 25 fF a node of routing    wire estimates from the          ``make wiresweep``, ``loop``    58.6 deg at tt and 55.3 deg at
                 broke the 50 deg row             floorplan, o1 MIM 1.05 pF, C_F   at every corner with the core   ss_cold extracted, 58.1 deg at
                                                  0.40 pF; 58.1 deg on the         extracted                       ss_cold on the schematic
                                                  schematic at ss_cold
DR13  serious    48.5 deg at ss, 1.62 V, -40 C,   windows on vicm, vcm1 and the    ``make crossings``              50.1 deg at that crossing;
                 low passives; start-up windows   fb common mode; margin as in                                     start-up and collapse give a
                 fixed in volts                   DR12                                                             figure at all four crossings;
                                                                                                                   one crossing misses three rows,
                                                                                                                   listed in ``signoff/pending``
DR14  serious    stage-1 tail 13 mV over Vdsat    PMOS unit at 2.5 uA/um and a     ``make margins``, the           tail 114 mV over Vdsat at
                 at ss_cold                       vicm margin of 1.25 Vsg of the   saturation-margin table          ss_cold with 50 uA of ambient
                                                  replica plus 5 kohm times the
                                                  bias current
DR15  serious    o1 CMFB pair 2 mV into triode    pfet_01v8_lvt loads, 0.25 V      ``make margins``, ``cmfb``      pair 348 mV over Vdsat at
                 at ss_cold                       less Vsg                                                         ss_cold; o1 loop 78.1 deg
DR16  serious    a two-pole model misses the      one effective higher pole from   ``model.bw_error_pct``          2.3 % at tt, 3.9 % at most
                 bandwidth by 12 to 16 %          the loop bench's pole fit                                        (ss_cold), core extracted
DR17  minor      ``fall=last`` could hide a dip   ``fall=1`` in the ac bench       ``ac.bw_mhz``                   same figures
DR18  minor      start-up called settled with     row also waits for the output    ``startup.settle_us``           6.2 us at ss_cold, 1 us ramp
                 16 mV of output difference       difference (5 mV) and vint
                                                  (25 mV)
DR19  minor      bias fold sinks 3 mV over Vdsat  lvt follower twice as wide,      ``make margins``                48 mV at ff_hot
                 at ff_hot                        fold level 0.31 V
DR20  minor      MIM plates of 32 to 45 um        plates split into units of at    the cell files                  largest plate 30 um
                                                  most 30 um
DR21  minor      R_F a quarter contact heads      four units a side of w = 2.85    ``lvs`` of gumtia_fbnet         heads 5 % of a unit
                                                  and l = 21.7 um
====  =========  ===============================  ===============================  ==============================  ===============================

4 Findings of the review of the drawn core and the model
=========================================================

The receiver with its core drawn and extracted and its model was reviewed
once it signed off at the five corners, with runs at points of the ranges
beyond them and longer mismatch runs. The table gives each finding, the fix
and the run that covers it, with its result from the final runs named in
``doc/design_notes.rst`` (core extracted).

====  =========  ===============================  ===============================  ==============================  ===============================
ID    Severity   Failing case                     Fix                              Covered by                      Result
====  =========  ===============================  ===============================  ==============================  ===============================
DR22  serious    ff, 105 C, high passives: o2     vicm is the lower of the PMOS    ``make crossings`` at sixteen   o2 drop 0.297 V at the least,
                 drop 0.17 V, fT doubler at       replica level and a floor one    points, o2 drop and fT-doubler  fT doubler 0.51 mA there;
                 303 uA, 170 and 177 MHz,         follower-replica Vgs under a     current at each (design notes   205 MHz and 97.9 nA at that
                 140 and 137 nA at either         constant-gm drop, set by a       7.2 and 7.7)                    point; every binding row met
                 supply                           clamp in the bias cell                                           at all sixteen points
DR23  serious    power 6.82 to 7.37 mW under      output followers at half the     ``make powerbudget``, ``make    6.18 mW nominal; worst of 30
                 mismatch, 4 of 10 samples over   current on degenerated sinks,    mismatch`` with 30 power        samples 6.74 mW, mean plus 3
                 7 mW                             a load resistor across the       samples at tt                   sigma 6.90 mW
                                                  outputs
DR24  serious    ALC path 43.9 nA of 117.6 at     pair mirrored into the sinks     ``make noisebudget`` at         ALC 24.5 nA (7.6 %); noise
                 ff_hot; sink degeneration        through fold resistors and a     ff_hot, ``noise.in_rms_na`` at  89.0 nA at ff_hot, 84.5 at
                 carried the pair's current       180 kHz gate filter, 3.8 kohm    every corner                    ss_hot; stretch 90 nA met
                                                  on the sinks alone; R_F raised
                                                  38 % behind the output load
DR25  minor      documents quoted the step        datasheet and README give the    the datasheet's electrical      100 samples: 3.06 mV worst,
                 offset from ten samples          longest run's worst and mean     table                           3.03 mV mean plus 3 sigma
                                                  plus 3 sigma, and label the                                      (ss_cold); 10-sample row
                                                  ten-sample figure as the row's                                   1.75 mV
DR26  minor      a diode named as the first       diode-connected devices listed   ``make margins``                stage-1 smallest 86 mV over the
                 stage's smallest margin          apart                                                            corners (xamp.xsb, ss_hot), 46
                                                                                                                   mV at ss, 1.62 V, 105 C, low
                                                                                                                   passives; diodes apart
DR27  minor      integrator bench inputs at       bench reads the whole            ``integ.pm_deg``, its printed   inputs at 0.40 V (ss_cold) to
                 VDD - 1.0 V, not the outputs'    receiver's outputs at each       ``input_v``                     0.95 V (ff_hot); 76.6 deg
                 level                            corner                                                           worst (ff_hot)
====  =========  ===============================  ===============================  ==============================  ===============================

5 Findings of the review of the modes plan
==========================================

The plan for the power-down and low-gain modes was reviewed before they
were built, from the plan, the netlists and the datasheet's levels. The
table gives each finding, the fix and the run that covers it, with its
result from the final runs named in ``doc/design_notes.rst`` (core extracted,
the other blocks from their schematics).

====  =========  ===============================  ===============================  ==============================  ===============================
ID    Severity   Failing case                     Fix                              Covered by                      Result
====  =========  ===============================  ===============================  ==============================  ===============================
DR28  serious    pd on the mirror gates alone     pd takes the core gates to       ``standby`` at every corner,    0.014 uA at tt, 4.0 uA at most
                 leaves the beta multiplier on,   their off rails and holds the    ``standbybudget`` by block      (ff_hot); bias 0.08 uA and fT
                 and the fT doubler's common-     start node low; pd-gated tail                                    doubler 0.01 uA at most
                 mode amplifier drags o2 down:    switch and hold-off in the fT
                 about 1.9 mA in standby          doubler, pd-gated drain
                                                  switches in both follower pairs
DR29  serious    photocurrent with nowhere to     fb pull-downs for 175 uA, so     ``standby``, ``release`` and    inputs at most 0.10 V and fb
                 go in power-down drives the      the inputs sit at I R_F above    ``pdlink`` with the             0.05 V with 175 uA on inp; 0
                 inputs to the photodiode's       vss; the bench photodiode has    photodiode's junctions and      bit errors after release
                 clamp                            its junctions to its cathode     current flowing through pd
DR30  serious    low-gain switches, off, take     three branches a side of R_F's   ``make modecost`` at sixteen    1.0 to 1.7 deg on the
                 the normal loop under 50 deg     units between small lvt          points, ``loop`` at every       schematics; worst normal margin
                                                  switches, 18 and 30 fF a side;   corner, the switches' on-       54.2 deg at sixteen points,
                                                  sinks switched in the drain      resistance from ``fbnet``       core extracted
DR31  serious    R_F/4 lowers Zt by 8 dB, not 12  low-gain window 54 to 58 dBohm,  ``lowgain_transimpedance``,     54.20 to 57.43 dBohm, noise
                                                  50 uA pp eye, 125 uA ambient,    ``lowgain_noise``, follower     190.4 nA at most; follower 139
                                                  300 nA noise                     output resistance from the      to 199 ohm
                                                                                   model's followers bench
DR32  serious    the ambient loop's state over    release row as the locked step   ``release_offset`` at 0 and     release 1.67 mV at most;
                 a pd release and an lg toggle    row; toggle row in both          50 uA, pulses of 2 us and       toggles 0.31 mV, 0 bit errors
                                                  directions; leaving low gain     1 ms; ``toggle_offset`` and
                                                  with more ambient than the       ``toggle_function``
                                                  normal range is outside the
                                                  conditions
====  =========  ===============================  ===============================  ==============================  ===============================

6 Findings of the review of the re-centred receiver
===================================================

The receiver re-centred over its sixteen-point range was read again as
netlists, benches, notes and waveforms. The table gives each finding, the
fix and the run that covers it, with its result from the final runs.

====  =========  ===============================  ===============================  ==============================  ===============================
ID    Severity   Failing case                     Fix                              Covered by                      Result
====  =========  ===============================  ===============================  ==============================  ===============================
DR33  serious    the sixteen-point claims stood   the crossings and both margin    ``make crossings``, ``make      tables in notes 7.2 and 7.4;
                 on tables missing from the       tables printed from named runs;  margins``, ``make mismatch``    step 1.59 and 1.61 mV at the
                 notes; the lowest-input point    the step run with ten samples                                    two lowest-input crossings
                 unnamed                          at the two lowest-input
                                                  crossings
DR34  serious    the ambient sinks could not      lg-switched sink units, 2.57     ``lowgain_ambient_offset``,     1.99 mV at most of ten samples
                 take 125 uA: 45.8 mV at          times the capacity, each with    ten samples at the five         a corner; 1.59 mV at the
                 ss_cold                          its own degeneration, switched   corners, and in ``make          lowest-input crossing
                                                  in the drain                     mismatch`` at the lowest-input
                                                                                   crossing
DR35  serious    start-up set by the ambient      vint held at vref through a      ``startup_fast`` and            0.30 to 1.08 us at the corners,
                 loop, 8.31 us at ss_cold         reset of the integrator while    ``startup_pd_held``, ``make     0.8 us at most at the
                                                  the bias comes up and while pd   mismatch`` with ten samples at  crossings; held ramp 1.25 us
                                                  is high                          ss_cold, ``release``
DR36  serious    the floor clamp loop had no      loop-broken floor bench with     ``floor_phase_margin`` at       78.9 deg at least at the
                 stability row, and pd left its   the clamp held engaged, and a    every corner and crossing, the  corners, 78.7 deg at the
                 gate floating                    supply ramp; pd pull-down on     clamp gate in ``standby``       crossings; clamp gate at vss in
                                                  the clamp gate                                                   pd
DR37  serious    the output common mode was not   output level printed by          ``power.out_cm_v`` at every     0.401 to 0.956 V at the
                 held for what follows            ``power`` at every corner and    corner and crossing, the        corners, 0.356 to 1.044 V over
                                                  crossing, a datasheet row, and   datasheet's tables              sixteen points; 3.91 to 10.95
                                                  the power range over the                                         mW
                                                  sixteen points
====  =========  ===============================  ===============================  ==============================  ===============================
