.. ---------------------------------------------------------------------------
.. design_notes.rst   design failures met, with cause and fix
.. ---------------------------------------------------------------------------

=======================
viomonitor design notes
=======================

Each note gives a failure met while building the converter, its cause and
its fix. Figures name the run that made them, and every figure here comes
from the schematic. Runs marked scratch were made in a copy of the project
outside the repository and are not benches.

1 Whole converter
=================

1.1 Conveyor netlist missing
----------------------------

Every deck that includes the whole converter stopped, because
``spice/viomonitor_conveyor.sp`` was instantiated in ``viomonitor_adc`` but
never committed. The conveyor has since been designed and committed with its
loop and DC benches, and CI now starts from a fresh clone so that an
uncommitted file fails it.

1.2 Run time of the static deck
-------------------------------

The first whole-converter transient (54.6 us, first-cut slices, sequencer in
d_cosim) took 5 min 11 s on one core at tt. With the cascode-steered stage
and the real conveyor the same deck took 13 min 33 s at tt (``signoff sim
static --corner tt``, scratch, conveyor of commit f617e6d) and wrote 69,315
time points, an average step of 0.79 ns. The deck's time-out is set to
45 minutes so that the slow corner can finish. The run time per corner is
the limit on how many whole-converter benches CI can afford.

1.3 Offset from the conveyor pedestal
-------------------------------------

With an ideal stand-in in place of the conveyor (scratch, tt), codes 4 to 76
read one low and codes 84 to 124 two low. The stand-in's 10 uA pedestal did
not match the slices' own pedestal, which comes from a PMOS unit on vbp and
is 10.17 uA at tt. Slice 1 compares 2 (Ib + x) with sources of four such
units, so the mismatch moved the mid-scale transition by about 1.5 LSB. The
conveyor therefore builds its pedestal from PMOS units on the same lines
(five units less four NMOS copies of 2 Ib), and its output matches a PMOS
unit within 13 nA at tt (``conveyor_dc``). With the real conveyor every code
centre is within one code at tt (``static``, scratch at commit f617e6d).

1.4 Gain error of about 1.2%
----------------------------

With the real conveyor, codes 76 to 124 read one low at tt and codes 4 to 68
are exact. The full scale is high by about 1.2%, from two causes.

* The IREF source of the benches has 10 MOhm to VDDA, and the IREF pin sits
  at the 0.83 V gate of the reference diode, so 97 nA more than the nominal
  10 uA reaches the pin (0.97%). The pin voltage is the gate voltage of every
  NMOS unit. A stacked diode that would lift the pin leaves no headroom for a
  real reference source at ss_cold, so this part is kept and stated.
* A PMOS unit whose cascode has the density of the bias diode's cascode
  carries 0.29% more than the pin current at tt (scratch, ``op`` of the bias
  with copies at 0.8 and 1.0 V). The NMOS copies that feed the vbp diode have
  their drains at vbp and not at the reference diode's drain level.

The row is met with these errors. The copy error is a bias fault that also
appears at the corners (section 2.2) and is to be fixed there.

1.5 Gain deck stopped
---------------------

The gain deck once stopped at 1.94 us with "Timestep too small" at the slice
2 ammeter, with an ideal stand-in for the conveyor and a 0.1 ns step. With
the 0.5 ns step and the real conveyor it runs and gives 1.9988 at tt
(``signoff sim gain --corner tt``, scratch). The cause of the earlier stop
was not isolated.

1.6 Static deck cut
-------------------

The static deck held each of its 16 levels for three conversions and judged
the last two, so it simulated 54.6 us and took 12 min 52 s at tt, more than
twice the 6-minute allowance of a static run on one idle core (viomonitor
architecture, section 9). The deck now holds the first
level through samples 0 and 1, and every later level steps half a period
before its one sample, as the steps did before. Each level is therefore
judged at exactly one conversion, and 23.6 us are simulated. The source, the
step timing against the sampling instant, the clock and the sequencer are
unchanged. Sample 0 is the first after power-down release and is not judged,
because the wake bench judges that code. The measurement takes the last
conversion of each run of equal input and needs exactly 16 runs, so a cut
record or a split level fails.

In the old record at tt the first conversion after each step already read
the same code as the later ones. The one change within a level was code 36,
which read 35 at the second of its three conversions. The judged codes at tt
are the same in both decks.

The runs are listed below (``signoff sim static``, schematic, the old deck at
commit a1b4e80 and the new one at commit c8eee48). Wall times are for one
ngspice run on a shared 8-core machine, whose load average was about 2 during
the tt runs and between 1 and 10 during the others.

=======  ==========  =========  ===========  ===========  ===========  ===================================
Corner   Deck        Simulated  Time points  Wall time    Worst error  Codes off
=======  ==========  =========  ===========  ===========  ===========  ===================================
tt       old         54.6 us    70,822       12 min 52 s  1 LSB        44 to 124 one low
tt       new         23.6 us    30,436       5 min 32 s   1 LSB        44 to 124 one low
ss_cold  new         23.6 us    30,650       6 min 32 s   1 LSB        12 to 124 one high
ff_hot   old         54.6 us    70,261       12 min 37 s  2 LSB        36 to 84 one low, 92 to 124 two low
ff_hot   new         23.6 us    30,310       5 min 59 s   2 LSB        44 to 84 one low, 92 to 124 two low
=======  ==========  =========  ===========  ===========  ===========  ===================================

At ff_hot the worst error is 2 LSB in both decks. Code 36 read 35 at all
three of its conversions in the old deck and reads 36 in the new one, where
the conversion before it was at code 28. Its input lies within a fraction of
an LSB of a transition that moves with the conversion before, as the tt run
of the old deck also shows. Both readings are within 1 LSB.

With the settling count raised from 48 to 80 ticks (section 2.9) the first
level held only one conversion, and the measurement stopped on a record of 15
levels at every corner. The levels now start 2 us later and the deck
simulates 25.6 us. The bench's time-out is 45 minutes. The old deck took about 41 minutes a
corner in a loaded CI run at commit fcf712b, which scales to about
18 minutes for the new deck by its time points.

1.7 Run times of the whole-converter decks
------------------------------------------

The whole-converter decks spend most of their time on time points that the
sources force and not on the circuit. In the static record at tt (commit
6a4eef6) the first microsecond, in which PD is still high and only the clock
moves, holds 892 time points, and every later microsecond about 1,300. Within
a tick the points gather in the first 7 ns after the rising clock edge,
about 40 a tick, where the clock source's 0.2 ns ramp and the sequencer's
phase changes fall. Between the edges the step stays at 2 ns, the largest
that ``tran 2n`` allows when no maximum step is given, which puts a floor of
31 points a tick.

Each remedy was tried alone on the first 8 us of the static deck at tt,
run outside signoff with its start-up file (scratch, commit 6a4eef6,
minutes apart on the same machine). The results are listed below.

==================================  ===========  ========
Variant                             Time points  CPU time
==================================  ===========  ========
as committed                        9,854        118 s
bridge outputs with 1 ns edges      9,893        118 s
maximum step of 10 ns               7,561        93 s
clock with 2 ns edges               9,040        105 s
KLU in place of the sparse solver   9,854        84 s
KLU, 10 ns step, 2 ns clock edges   6,778        63 s
==================================  ===========  ========

KLU takes exactly the time steps of the default solver, so it changes no
result, and the limit on the step only removes points where nothing moves.
The edges of the sequencer's output bridges do not matter. Every deck now
holds its step to 10 ns, the edge of the static deck's photodiode source.
In the decks whose sources are not shared (powerdown, power and step) the
clock and PD take 0.5 ns edges, about the slowest that a phase driver puts
out (0.39 to 0.51 ns from 10 to 90% on the slow outputs), so no source edge
is sharper than the circuit's own. The static and wake decks keep their
clock and sources and take only KLU and the 10 ns step.

The runs before and after are listed below (``signoff sim --corner tt -j 1``,
schematic, before at commit 6a4eef6, after at the commits named). Wall times
are for one ngspice run on the shared 8-core machine, whose load average was
between 4 and 11 during the runs. Where the CPU time was recorded it was
within 2% of the wall time, so each run had a core to itself. Powerdown's
time points were counted in scratch copies of the same decks.

=========  =========  ===========  ===========  ===========  ===========  =======
Deck       Simulated  Points       Wall time    Points       Wall time    Commit
           (after)    before       before       after        after
=========  =========  ===========  ===========  ===========  ===========  =======
static     25.6 us    33,047       6 min 58 s   25,752       3 min 50 s   fcce7d2
wake       11.8 us    14,890       3 min 1 s    11,547       1 min 56 s   46c1838
powerdown  4 us       2,290        23 s         1,913        24 s         820b6b6
power      17.6 us    not counted  16 min 14 s  not counted  4 min 12 s   f7d43a3
step       13 us      new                       12,882       2 min 4 s    6eb27e4
=========  =========  ===========  ===========  ===========  ===========  =======

The figures did not move. Static printed the same code table before and
after, with every time, input and code alike (code_error_max 1, codes 36 to
124 one low). Wake read 119 for ideal 120 in all three codes before and
after, with wake_us = 8.4068 in both. Powerdown read 0.0896 uA before and
0.0897 uA after, the difference coming from the clock's edges.

With KLU the operating point of static and wake also converged at ss_cold
and ff_hot, and their codes are those already listed in signoff/pending
(``signoff sim``, schematic, commits fcce7d2 and 46c1838). Static read 1 LSB
at ss_cold (codes 44 to 124 one high) in 4 min 2 s and 2 LSB at ff_hot
(codes 36 to 76 one low, 84 to 124 two low) in 3 min 47 s. Wake read 121 for
120 with wake_us = 8.4068 at ss_cold in 1 min 57 s, and 118 for 120 at
ff_hot in 1 min 59 s, where the measurement gives no wake time.

The power bench now makes two runs in one command. The first simulates the
whole converter with the sequencer in d_cosim and gives VDDA over the two
conversions sampled at 5.59375 and 6.59375 us, whose codes must read 126 or
127. It also writes the seven decisions. The second simulates the kit-cell
sequencer alone on VDDD, each phase output loaded by one phase driver on the
bench's VDDA as in the converter, with the recorded decisions replayed as
PWL sources. It averages VDDD over the same window and checks that track_in
is high for 6 ticks in 16. The two are added into supply_ua, and both are
printed.

At tt (commit f7d43a3) the analog run took 1 min 56 s and the logic run
2 min 15 s, 4 min 12 s in all on the loaded machine, against 16 min 14 s for
the single run before and the 4-minute allowance on an idle core. supply_ua
reads 922.57 uA (914.17 VDDA, 8.40 VDDD) against 920.66 uA (913.07 and 7.59)
before. VDDA moves by 1.1 uA, because the phase drivers now take their inputs
from the bridges and the window holds two conversions in place of four. VDDD
reads 0.81 uA more than the kit cells drew inside the whole converter, and
the cause was not isolated. The sum moves by 0.2%, well inside the 77 uA
left to the limit.

Three failures were met on the way.

* KLU stopped the powerdown and power decks. Their operating point, taken in
  power-down, failed dynamic and true gmin stepping and reached a state with
  0.82 mA in Vima through source stepping, and the transient then crawled
  (13 minutes for 4 us before it was stopped). The 0 V ammeter Vima in series
  with the macro's VDDA pin causes it. With the macro on Vdda directly the
  same operating point converged at once. The power deck now feeds the macro
  from Vdda alone and the reference source from its own supply, so Vdda's
  current is the figure. The powerdown deck keeps its ammeter and the default
  solver.
* The first logic run replayed every recorded sample of the decisions that
  moved by more than 1 mV. At full scale the seven decisions make only 7
  edges in 10 us, but coupling glitches of a few tens of millivolts left
  about 1,700 PWL corners, each a forced time step. Levels within 10% of a
  rail are now set to the rail, which cut the logic run from 9,553 to 7,186
  points and changed VDDD from 8.368 to 8.401 uA (scratch, tt).
* 0.5 ns clock edges on the kit cells raised VDDD from 8.37 to 8.82 uA at tt
  and saved no time, because the cells' own edges set the steps there. The
  logic run keeps 0.2 ns clock edges.

The step bench runs the whole converter with the conveyor from a power-down
release. Its input is held at full scale (10 uA) through sample 0 and then
steps half a period before each later sample to zero, full scale, twice full
scale (20 uA) and the centre of code 64 (5.093 uA). The first code after
each step within full scale is judged against the ideal code taken from the
current that enters the IREF pin, read by the 0 V source Viref (10.107 uA at
tt). The results are listed below (``signoff sim step``, schematic).

=======  ========  =============  ===========  ========  =========  ===========
Corner   Zero      Full scale     Mid-scale    Worst     20 uA      Wall time
=======  ========  =============  ===========  ========  =========  ===========
tt       0 for 0   126 for 126    64 for 64    0 LSB     58         2 min 4 s
ss_cold  0 for 0   126 for 126    65 for 64    1 LSB     122        2 min 35 s
ff_hot   0 for 0   125 for 126    63 for 64    1 LSB     122        2 min 17 s
=======  ========  =============  ===========  ========  =========  ===========

All three runs are of the deck at commit 6eb27e4. The step row is met at
every corner, and each run took 2 to 2.6 minutes on the loaded machine,
within the 1.2 to 3 minutes that the run-time budget allows a step run.

Twice full scale does not read 127. At tt the 20 uA input reads 58, and at
ss_cold and ff_hot it reads 122. A scratch copy of the tt run that saved
slice 1's nodes shows the cause. S/H 1 then holds about 50 uA (its gate at
1.02 V against 0.90 V at full scale), and its four output units sink more
than the residue node's sources give, so the node sits at 0.23 V through the
reset tick, where the clamp cannot hold it, and through the compare tick.
The comparator auto-zeros on the railed node, sees no change at compare, and
latches D1 = 0. The transfer then leaves S/H 2 with no current (its gate at
0.15 V), and the lower slices read what remains. The ss_cold and ff_hot runs
were not examined. The codes judged after the
overrange conversion are right at every corner, so the pipeline recovers in
one conversion. An input above full scale is outside the specification's
range, and a fix (an overrange flag from the clamp, or a limit on the
conveyor's output) is a circuit change that is not made here. The case is
listed in signoff/pending.

2 Blocks
========

2.1 Conveyor
------------

The figures below come from scratch runs of ``conveyor_dc`` and
``conveyor_loop`` at tt and ss_cold while the conveyor was being sized.

* Mirror cascodes on vcn cost gain. The standing sink's drain sits at IIN
  while the diode's drain sat at the vcn cascode source, up to 0.14 V away,
  which gave a gain of 1.9939 at tt and 1.981 at ss_cold. A local cascode
  line (vcl), made from a half-current copy of the regulating amplifier,
  now holds the mirror drains within 25 mV of IIN, and the units are w=8 l=8.
* Longer PMOS cascodes (l=1) pushed the PMOS units into triode at ss_cold
  (9.3 uA each). The cascodes went back to l=0.5 and were made wider.
* The output current of a transient flipped by 0.3 uA on every step. This is
  trapezoidal ringing through the 0 V ammeter, and ``.option method=gear``
  removes it. Tracking benches use gear or average over a window.
* The loop bench first failed with "unknown subckt", because signoff supplies
  only the cells that a deck instantiates by name. The loop bench includes the
  conveyor file itself, so it keeps simulating the schematic core.
* The standing sink was first taken from the iref line, which left the
  pedestal 118 nA from the slices' Ib through NMOS against PMOS tracking. The
  standing current is now a 1:1 copy of the conveyor's own diode.

2.2 Bias copies at the corners
------------------------------

At ss_cold the PMOS line copies ran 2.9% below the IREF pin current, and
0.93% above it at ff_hot (scratch ``op`` of the bias with a unit and cascode
copy into 0.9 V, at commit 8315f1d). Two faults caused it.

* The NMOS sinks that feed the vbp diode have their drains at vbp, which is
  only 0.23 V at ss_cold. At W=4 L=4 their Vdsat was 0.20 V, so they sat in
  the knee and carried 3.3% less than the reference diode.
* The vcp replica's sink XNC had 0.12 V across it at ss_cold and was in
  triode, so vcp sat too high and the diode units and their copies had 20 mV
  less Vds than Vdsat.

The IREF line feeds nothing outside the bias block, so its devices were made
W=16 L=8, which lowers Vdsat to 0.15 V, and the vcp replica was narrowed to
W=0.42 L=1, which puts vcp at 40 mV at ss_cold and 160 mV at ff_hot. The same
scratch ``op`` then gives +0.13% at tt, -1.16% at ss_cold and +0.55% at
ff_hot. ``bias_settling`` (signoff sim, schematic) reads copies of 9.97 uA
against an NMOS copy of 10.09 uA at ss_cold, and the lines still settle
within 0.05% 1.58 us after release. The conveyor's loop margins did not
change (64.3 degrees worst, ff_hot with 4 pF).

The rest of the error at ss_cold comes from the sinks' drains, at 0.23 V
against the reference diode's 0.41 V. A cascode on the sinks would need vbp
above about 0.3 V, and vbp is set by the PMOS threshold at -40 C. At ss_cold
the copies have a window of only about 40 mV for vcp, between the unit's
saturation and the cascode's with the residue node at 1.1 V. This is kept as
a listed error (bias_copies).

2.3 S/H switches at ss_cold
---------------------------

With the real S/H 1 as the conveyor's load, the drain switch (nfet w=4
l=0.15, gate at VDDA) could not pass 10 uA at ss_cold. The S/H input rose to
1.35 to 1.5 V and the gain fell to 0.05 (scratch). The gate switch had the
same fault (R15), so every code read 42 at ss_cold and ``gain`` gave 0.0173.

Both switches now take their gates from bootstraps (``viomonitor_bootstrap``)
whose capacitors follow the input line, so each gate sits about 0.88 VDDA
above the line while on. Following g instead put 2.5 times the charge
injection on the held gate, and following dn lifted the gate towards twice
VDDA at the start of tracking. The capacitors recharge whenever their switch
is off, which includes power-down, and reach 99% of VDDA within 3.3 ns, so
they add nothing to the wake-up count. The gate switch opens 3 to 5.6 ns
before the drain switch (``sh_tracking``, schematic).

With the half-size dummy still driven from smpb, the doubling gain fell to
1.9911 at tt and 1.9906 at ff_hot (signoff sim ``gain``, schematic). The
switch's channel holds charge for VDDA above the line, while the dummy's held
charge for VDDA above VSS less g, so the part left on the held gate grew with
the held current. The dummy is now bootstrapped from the same line, and
``gain`` gives 1.9979 at tt, 1.9962 at ss_cold and 1.9957 at ff_hot (signoff
sim, schematic, scratch clone at commit 31efcb4 with this change).

2.4 Comparator at ss_cold
-------------------------

The auto-zeroed CMOS inverters drew 26 nA at ss_cold, because their two
gate-source voltages add up to VDDA (R16). Each gain stage is now an lvt
common-source device with a cascoded PMOS load on vbp and vcp, about 3 uA a
stage, and ``comparator`` decides every one of its 12 cases at tt and
ss_cold (signoff sim, schematic). Three failures were met on the way.

* Kickback from the latch moved the second stage's auto-zeroed node and gave
  a wrong decision at tt. A third stage, a copy of the second, now buffers
  the latch.
* A half-size dummy on the first auto-zero switch left a1 3 mV low against
  about 3 mV of signal, because the channel charge does not split evenly. The
  dummy is w=0.6, sized by simulation, which leaves about 1 mV.
* In power-down the compare driver's late output holds az high, so the CMOS
  inverters of the first cut sat at their trip point and drew 1.76 uA a
  slice. ``powerdown`` read 12.4 uA at tt and 51.4 uA at ff_hot. With the
  loads on vbp, which power-down pulls to VDDA, it reads 0.022 uA at tt,
  0.0088 uA at ss_cold and 2.69 uA at ff_hot (signoff sim, schematic).

2.5 Residue swing during compare
--------------------------------

During compare the residue node integrates up to 20 uA and railed within a
nanosecond, which took the PMOS sources and cascodes out of saturation
(R14). The stage now limits the node with two catches to the dump, an lvt
NMOS gated from vcn and a short PMOS gated from vcp, which conduct only near
the saturation edges of XOC and XPAC. The clamp is a transmission gate,
because the NMOS clamp alone did not conduct at ss_cold for x = 0 and left
the node at 1.52 V during tick 0. The dump is two units, so it sits near the
middle of the saturation window.

``stage_swing`` gives a swing of 203.65 mV at tt (signoff sim, schematic),
against the row's 135 mV, which is the room at ss_cold. At tt XPAC and XOC
stay saturated, 49 mV and 9 mV inside their edges. A catch set closer to the
clamped level would conduct at balance and hide the 20 nA that the
comparator must resolve, so the row is listed as unmet. The catches add
about 150 fF and 1 uS to the node. The code-dependent vbp disturbance at the
sampling instant is 0.4 uV at tt.

2.6 Catch gate kicked vcn
-------------------------

With the bias-fed comparator and the swing limiter in place, ``static`` read
code 68 as 63 at tt and at ss_cold (signoff sim, schematic, commit 31efcb4),
while ``gain`` decided the same input right. In a scratch run of the whole
converter at 5.35 uA, vcn fell from 1.19 V to 0.95 V at the end of every even
transfer and was still 0.14 V low during slice 1's compare. The lower catch's
gate gl was pulled to VSS during transfer and returned to vcn afterwards,
which moved the charge of its 10 x 10 um capacitor and 90 fF of gate out of
vcn in every slice. The low vcn moved the S/H and output cascodes, and slice
1's node current was off by more than 1 uA.

Tying gl to vcn at all times removed the kick but left the catch on during
transfer, and the doubling gain fell to 1.9616 at tt. gl now comes from its
own quarter-current copy of the vcn diode (2.5 uA from vbp), which is pulled
to VSS during transfer and recharges in the nine ticks before the next
compare. The scratch run then decides D1 = 1 for every sample, and ``gain``
gives 1.9978 at tt, 1.9962 at ss_cold and 1.9956 at ff_hot, ``stage_swing``
82.4 mV and 1.2 uV at tt (signoff sim, schematic, scratch clone).

2.7 Open S/H and bench failures
-------------------------------

These failures are met and not yet fixed. Each stands in signoff/pending.

* The small S/H falling from 30 to 10 uA ends 10.7 nA (0.107%) high after six
  ticks at tt, against the 0.1% row, while its rise and both directions of the
  slower matched S/H stay below 0.035% (``sh_tracking``, signoff sim,
  schematic). A second long track gives the same reference, so the residue
  is not plain settling of the memory, and its cause is not yet found.
* Between two terminals the S/H switch devices reach 2.09 V at tt and 2.04 V
  at ss_cold (``sh_tracking``). At tt the peak comes on the first track after
  power-down, when g starts near 0.12 V, and at ss_cold also in normal steps.
  Gate to bulk of the boosted devices reaches 2.6 V while their channels are
  on.
* ``stage_swing`` prints no figure at ss_cold. Its S/H tracks from time 0, when
  the bootstraps have not been charged, so the unboosted switches do not pass
  x = 20 uA there. Holding the S/H off first would need a path for the bench
  current while it holds.
* ``slice_op`` is an operating point with static phases, which never charge
  the S/H bootstraps, so its switches do not conduct. Its residue nodes rail,
  and it lists 37 devices at tt and 73 at ss_cold (CI run at commit 106bf59),
  which says nothing about the converter. It listed none at tt before the
  bootstraps. A transient listing is needed.

2.8 Comparator at the fast corners
-----------------------------------

The comparator bench made 4 wrong decisions of 12 at ff_hot, all of them
+20 nA read as D = 1, and none at tt or ss_cold (signoff sim, schematic,
commit a1b4e80). In a copy of the run with the catch currents saved, the
residue node rose only 0.3 mV during compare where the 20 nA should have
moved it 1.4 mV, and the dump followed the node. Both catches conducted with
the node near the dump level, XLN up to 124 nA and XLP 46 nA, and a DC sweep
of the stage in its compare state gave a node conductance of 60 uS at
ff_hot, 11 uS at tt, 1.7 uS at ss_cold and 83 uS at ff, 85 C and 1.62 V.
With the signal shunted, the first auto-zero switch's charge, which moved a1
by 1 mV, decided.

The catches were placed by gates that follow vcn and vcp, while their leakage
at the dump depends on their distance from it in units of the weak-inversion
slope, which is shallowest hot. Each catch now takes its gate from a replica
on a copy of the dump at its compare current. The sweep then gives 13 uS at
ff_hot, 7.7 uS at tt, 3.5 uS at ss_cold and 16 uS at ff, 85 C and 1.62 V,
where only 0.14 V separates the dump from XPAC's edge. A catch further out
leaks less but lets the node swing further in a full-scale compare, and
stage_swing at tt sets the limit.

At ff_hot and at ff, 85 C and 1.62 V the first auto-zero switch still moved
a1 by 1 to 2.3 mV, against about 1 mV of signal. That switch is now w=0.6
with a w=0.42 dummy, and XC1 is 10 x 10 um. Releasing the second inverter's
auto-zero some 10 ns after the first cancelled the charge in the comparator
bench but failed in the converter, because a residue of a few uA saturates
the first stage before the second is released, and static then read codes up
to 102 off at tt (commit c7bd5cd, reverted). A first cut also lowered vcn by
70 mV, which took codes 116 and 124 two low at tt, and was reverted.

The stage_swing bench started its S/H tracking at time 0 with uncharged
bootstraps and gave no figure at ss_cold. It now holds for 250 ns first,
with the input current sent to a bench dump, and gives figures at every
corner.

The runs are listed below (signoff sim, schematic, the design of this note).

=========================  ==========  ==========  ==========================
Bench                      tt          ss_cold     ff_hot
=========================  ==========  ==========  ==========================
comparator (wrong)         0           0           0, and 0 at 1.62 V
stage_swing                113.7 mV    49.1 mV     125.4 mV
stage_kick                 1.4 uV      0.6 uV      3.5 uV
=========================  ==========  ==========  ==========================

static gives 1 LSB at tt, and 2 LSB at ff_hot as before, where codes 36 and
84 now read one lower than in the ff_hot run of section 1.6 (codes 36 to 76 one low and 84
to 124 two low, signoff sim, schematic, commit b127509). The sweeps were
scratch runs and are not benches.

2.9 Source array and bias
-------------------------

Every pedestal and reference of the conveyor and the seven slices now sits in
one cell, ``viomonitor_sources``, on vbp. The stage keeps its cascodes and
steering and takes its units through the ports pa (four units, 2 Ib + Ra), pi
(one unit, Ib) and pr (two units, Rb). The conveyor takes five units on cpo
and two on cpi. Each unit is its own instance, so it takes its own mismatch
draw, and the instances follow four point-symmetric rows of fourteen. With
the first-cut unit (w=8 l=2) in the array, ``gain`` gave 1.9979,
``comparator`` 0 wrong decisions and ``conveyor_dc`` the same figures as
before at tt (signoff sim, schematic).

The conveyor, slices 1 to 3 and the ten units of the vbp diode use w=72 l=18.
Slices 4 to 7 use a quarter of that area. The candidates were measured
against a big unit in one scratch operating point of the final bias, each
unit with a cascode of the stage's density into 0.9 V. The table gives the
small unit's current over the big unit's.

.. list-table::
   :header-rows: 1

   * - Small unit
     - tt
     - ss_cold
     - ff_hot
   * - w=8 l=2
     - 1.1541
     - 1.1137
     - 1.1823
   * - w=18.4 l=4.6
     - 1.0555
     - 1.0292
     - 1.0769
   * - w=24 l=6
     - 1.0289
     - 1.0158
     - 1.0395
   * - w=36 l=9.2
     - 0.9834
     - 0.9820
     - 0.9849
   * - w=36.6 l=9.2
     - 0.9996
     - 0.9979
     - 1.0011

w=36.6 l=9.2 was taken, because its ratio moves by 0.32% over the corners
and sits within 0.21% of 1 at each. A big unit copy carries 10.10 uA at tt,
9.94 uA at ss_cold and 10.18 uA at ff_hot for the bench's 10 uA IREF source
with its 10 MOhm.

The headroom of the sources was taken at ss_cold in a scratch operating point
that swept the cascode drain. A big or small unit with a cascode of the
stage's density (4 um for 10 uA) keeps 50 mV above Vdsat on both devices up
to 1.12 V, and with the conveyor's density (8 um for 10 uA) up to 1.15 V. The
unit itself has 54 mV there, set by vcp. The dump sits at 1.00 V for 50 uA
and an S/H input at 0.92 V for 30 uA, so the clamped node and the transfer
levels are inside. During compare the node rises further, until the upper
catch holds it 30 to 50 mV inside XPAC's saturation edge (1.19 V here), so
the 50 mV margin is not kept during that tick.

The matched slices' mirror unit is the parameter pair wu, lu of
``viomonitor_slice_matched``, now w=10 l=10, and the benches that load a
slice with a matched S/H use the same pair. On vcnm, a copy of the vcn
diode, a scratch operating point of the matched S/H at 30 uA and its output
units at 60 uA gives at ss_cold 148 mV above Vdsat on the memory, 155 mV on
the output units, 376 mV on the S/H cascode and 220 mV on the output
cascode with the node at 0.744 V. ``sh_tracking`` (signoff
sim, schematic) gives the matched S/H 0.0008% rising and 0.0088% falling at
ss_cold and 0.0120% and 0.0179% at ff_hot. The row's figure is the small
S/H's, 0.0242% at ss_cold and 0.1207% at ff_hot, where it stood before. At
tt it now reads 0.0791% (0.1071% before), so the row is met at both of its
corners, and the first open failure of section 2.7 no longer stands.

The first bias with the array failed in these ways (``bias_settling``,
signoff sim, schematic, ss_cold unless stated).

* With a 100 uA diode of big units and a fast-start leg switched at the
  drains, the lines settled to 0.05% only 4.76 us after release. The iref
  line, which only IREF charges, took 0.6 us to reach the sinks' threshold.
  A 5 pF capacitor charged to VDDA in power-down now shares its charge with
  iref on release and stays on the line.
* Switching the leg's sink drains moved their gate charge out of iref, and
  switching its diode drains moved the diode units' channel charge into vbp,
  8 mV at the end of boost. The leg is now a diode on its own line vbb,
  joined to vbp through a transmission gate, with the sinks' gates switched.
* The reference cascode's gate vcn follows vbp, so iref overshot by up to
  0.27 V on release and vbp undershot to 0.168 V against its final 0.221 V.
  A follower now lifts the cascode's gate line (vcr, below) while boost is
  high. Tying the cascode's gate to
  iref instead left the reference near triode and the copies 2.5 to 45% high
  (scratch operating point).
* A leg of twenty units settled in 4.47 us and a boost of 40 ticks in
  4.19 us, against 3.87 us for ten units and 32 ticks, in runs made before
  slices 4 to 7 took their final units.

With the final bias the lines settle within 0.05% 3.92 us after release at
tt, 4.17 us at ss_cold and 3.58 us at ff_hot. SETTLE_TICKS is 80 (5 us),
which leaves 0.83 us at ss_cold, and BOOST_TICKS is 32. The count is a
multiple of 16 so that the sampling instants keep their place in the
conversion, and the gain, wake and power benches take their samples after
it. The static deck still steps its first level 5.5 us after release, so
with this count its first level holds only one conversion and the deck
stops with a record error. The static figure below comes from a scratch
copy of that deck with every level 2 us later.

The vcp, vcn and vcnm references were units of w=8 l=2 on vbp. Against the
big diode they ran 15 to 18% high, lifted vcn by 67 mV at ff_hot and left the
output cascode with too little room, and ``gain`` read 1.9936 there. They
are now small array units. Runs that moved slice 1's source current by 15%
or gave it w=8 l=2 units had recovered the gain, while more diode current
or later samples had not, which pointed at the node levels.

With vcn back at its old level the reference cascode, which also sat on vcn,
moved nref down, the copies rose by 0.14% at tt, and ``wake`` read code 118
for an input at 120.5 (signoff sim, schematic), one code lower than before.
The reference cascode now has its own line vcr from a w=8 l=2 unit, about
50 mV above vcn, which also carries the start-up follower. ``wake`` then
reads 119 and ``gain`` keeps 1.9959 at ff_hot. The converter still reads
one code low above code 36 at tt, mostly because the bench's IREF source
has 10 MOhm to VDDA, which adds 1% to the reference.

The figures below come from signoff sim on the schematic at the final state
of this section. A dash marks a corner that was not run.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - tt
     - ss_cold
     - ff_hot
   * - static, code_error_max (scratch copy, levels 2 us later)
     - 1 LSB
     - 1 LSB
     - 2 LSB
   * - gain, stage1_gain
     - 1.9979
     - 1.9978
     - 1.9959
   * - wake, wake_us
     - 8.41 us
     - 8.41 us
     - no figure (code 118 for 120, as before)
   * - bias_settling, line_error_pct
     - 0.0040%
     - 0.0029%
     - 0.0095%
   * - comparator, wrong_decisions
     - 0
     - 0
     - \-
   * - conveyor_loop, phase_margin_deg (worst of 0.5 and 4 pF)
     - 65.6
     - 69.4
     - 60.4
   * - powerdown, ivdda_ua
     - \-
     - \-
     - 2.91 uA
   * - power, supply_ua
     - 911.7 uA
     - \-
     - \-
   * - stage_swing, swing_mv and vbp_disturbance_uv
     - 83.5 mV, 0.1 uV
     - \-
     - \-
   * - sh_tracking, tracking_error_pct
     - \-
     - 0.0242%
     - 0.1207%

At ff_hot static reads codes 84 to 124 two low and the lower codes one low,
against codes 68 to 124 two low before, so the gain error of the bias
copies and the IREF source still decides that corner.

The converting current rose from 795.7 uA to 911.7 uA (VDDA 904.1 uA, VDDD
7.6 uA), mostly the 100 uA vbp diode. The power-down current at ff_hot rose
from 2.88 to 2.91 uA with the array's gate area held off at VDDA.

2.10 Model and characterisation
-------------------------------

The model bench runs ``python3 -m viomonitor.characterise`` and then
``python3 -m viomonitor.model`` on the parameter file that the first writes.
The characterisation writes its own decks into the run folder, each with the
corner's header and the cell netlist, and stops with an error when a deck
fails or a figure cannot be read. Every run simulates the operating-point
deck. The nominal run of a corner adds the transient and small-signal decks,
so a mismatch sample keeps one draw for all of its parameters and stays
within half a minute. The decks are listed below.

============  ==========  ===========================================================  =========================================
Deck          Runs        Circuit                                                      Parameters
============  ==========  ===========================================================  =========================================
operating     every run   bias, source array with an ammeter on each output, conveyor  mirror error e_k over 10 to 30 uA held,
                          with the photodiode model into S/H 1, slices 2 to 7 fed      A_k, B_k, Rb_k, conveyor output against
                          Ib + x; every S/H tracking with its switch gates driven      photocurrent, mean unit current of each
                          0.88 VDDA above its line, every stage in compare with its    array class
                          node held at its own dump level; x from 0 to 20 uA
transient     nominal     own bias and array; a small sender in position 1 into a      h, q and s (rise and fall) of each
                          matched receiver and a matched sender in position 3 into a   receiving kind; c and the A, B and Rb
                          small receiver; sender gates at bench levels taken from the  shifts at the sampling instant of each
                          operating deck; odd-half phases through phase drivers; 14    sending kind
                          conversions at x = 1, 19, 6, 14, 9 and 11 uA, each twice,
                          and 10 threshold probes from 15 nA to 1.2 uA either way
small_signal  nominal     operating deck with an AC photocurrent; .ac at 1 MHz at 0,   conveyor pole, tracking tau(I) of S/H 1,
                          5 and 10 uA; .noise of the gates of S/H 1, 2 and 4           sampling noise of S/H 1 with the
                                                                                       conveyor and of a matched and a small S/H
============  ==========  ===========================================================  =========================================

The model reads like the equations of the architecture, section 8. A slice's
mirror error is interpolated in its held current, and the R14 shifts in the
sender's x. Each transfer takes h, q, s and n of the S/H that receives it, and
S/H 1 takes those of a small S/H. The conveyor's pole and S/H 1's tracking
lag enter as delays of the input, tau dI/dt. The sampling noise is an
estimate: the gate noise of a tracking S/H from ``.noise``, integrated from
1 kHz to 10 GHz and turned into current by the memory's gm. S/H 1 is fed by
the conveyor, but S/H 2 to 7 by bench currents, so the noise of the stage
that feeds each of them is left out. DNL comes from
a noiseless ramp of 32,768 points from -5% to 105% of full scale, SNDR from
4096 points at -1 dBFS and 2039/4096 of the sample rate with the noise.

The nominal figures are listed below, from ``signoff sim model`` at each
corner at commit 6c3bed2 (schematic, array units w=72 l=18 and w=36.6
l=9.2, matched mirror units w=10 l=10). The times are for one core of a
loaded machine.

===========================  ===========  ===========  ===========
Figure                       tt           ss_cold      ff_hot
===========================  ===========  ===========  ===========
dnl_max_lsb                  0.086        0.260        2.419
dnl_min_lsb                  -0.008       -0.203       -1
missing codes                0            0            4
sndr_db                      40.04        40.21        38.27
decision error c             30 nA        30 nA        0.81 uA
slice 2 mirror error, 20 uA  0.03%        0.04%        0.20%
S/H 1 sampling noise         42 nA        45 nA        42 nA
S/H 1 tracking tau, 20 uA    3.9 ns       3.3 ns       4.4 ns
conveyor pole tau            19.8 ns      17.0 ns      22.1 ns
small against base units     -0.08%       -0.43%       +0.09%
run time                     1.6 min      1.6 min      1.6 min
===========================  ===========  ===========  ===========

The mismatch figures below come from ``signoff sim model --corner tt
--samples 40`` on the same netlist. A sample took 16.4 s of ngspice on
average (24.2 s at most) and about 2.5 s of model, with two samples running
at once.

=============================  =====================  ==========
Figure                         40 samples at tt       Limit
=============================  =====================  ==========
dnl_max_lsb                    0.062 to 0.495         0.75
dnl_min_lsb                    -0.359 to -0.039       -0.75
missing codes                  0                      0
slice 2 mirror ratio, sigma    0.168%                 0.14%
slice 3 mirror ratio, sigma    0.207%                 0.14%
array unit, sigma              0.106%                 0.1%
=============================  =====================  ==========

The DNL rows hold by the draw. On the netlist one commit earlier the same
seeds gave 0.761 LSB at code 64 of sample 22, from slice 2's mirror 0.50%
high, and the ratio sigmas read 0.219% and 0.181%, because a changed netlist
draws its devices differently. The samples also leave out the nominal run's
dynamic terms, which take the nominal DNL at tt from 0.073 to 0.086 LSB.

The following failures and limits were met.

* A sender whose gate moved at the end of tick 7 put 0.5 to 0.9 uA into the
  small receiver's held current, because the step reached the line after the
  gate switch had opened and before the drain switch had. The gate now moves
  in tick 15.
* At ff_hot both senders decide 0 for node currents down to -405 nA and 1
  at -1.2 uA, so the decision error is 0.81 uA with a resolution of 0.4 uA.
  This is the comparator failure at the fast corner (R25). It moves the
  mid-scale edges by several LSB, and the model gives 2.4 LSB of DNL, four
  missing codes and 38.3 dB. With the decision error set to zero the same
  parameters give 0.123 and -0.084 LSB and 40.16 dB. The comparator must be
  mended.
* The decision error is 30 nA at tt and ss_cold against the 20 nA of the
  budget, resolved to 15 nA.
* The sampling noise of S/H 1 with the conveyor is about 42 nA rms, 0.27 of
  an internal LSB, against some 7 nA in the budget, and it holds SNDR near
  40 dB at every corner. A matched S/H alone gives 7 nA and a small one
  18 nA. In a scratch copy of the ss_cold small-signal deck, S/H 1's gate
  noise was 0.29 mV rms integrated from 1 kHz and the same from 100 kHz,
  against 0.12 mV for a small S/H on a bench current, so the conveyor's
  broadband output noise within S/H 1's tracking bandwidth (tau 3 to 5 ns)
  makes most of it.
* Every mirror reads 0.20% high at ff_hot against 0.03% at tt. The excess
  is a near-constant 85 nA of output current, so it is an offset of the
  held current and not a ratio. An ``op`` of a scratch copy of the ff_hot
  operating deck at x = 10 uA puts 20.036 uA into the memory for 20 uA in:
  11.9 nA through each bootstrap's XBS into the line, 8.9 nA of it from
  the off pull-up XPGP through XPGN, and 11.9 nA through the off drain
  changeover XSH into dn. These are l=0.15 devices, and longer or stacked
  ones there would remove most of it. The bootstrap gates were driven by
  bench sources in that run, which feed the rest.
* The mismatch samples carry the operating points only, because the
  transient deck alone takes about 70 s, against half a minute for a whole
  sample. Charge injection, decision error, settling and the R14 shifts
  therefore enter the nominal runs and not the 40 samples of the DNL and
  missing-code rows.

With the matched stage's output units 3% short (the lu of its stage
instance, in a scratch copy at tt), the nominal run reads mirror errors of
3.06% in slices 2 and 3 and gives 35.2 dB, so sndr_nyquist sees that slip.

2.11 Sizing of the matched mirrors
----------------------------------

The matched mirror unit of slices 2 and 3 was chosen with the model bench,
which gives the mirror-ratio sigmas and the DNL over 40 samples at tt, and
SNDR with each S/H's settling factor at every corner. Each candidate below
changes only the unit of ``viomonitor_slice_matched`` and the benches that
load a slice with a matched S/H. The array units stay w=72 l=18 and
w=36.6 l=9.2. The overdrive is that of a unit at 10 uA (scratch operating
point), and the time constant comes from the falling settling factor of the
matched S/H over the six transfer ticks.

=========  =======  ============  =============  ==========  =================  ============================  ======================
Unit       Area     Overdrive tt  Ratio sigma    Unit sigma  Worst DNL of 40    Matched S/H tau, ss / ff_hot  SNDR tt / ss / ff_hot
=========  =======  ============  =============  ==========  =================  ============================  ======================
w=10 l=10  100 um2  0.29 V        0.168, 0.207%  0.106%      0.495, -0.359 LSB  45 / 40 ns                    40.04 / 40.21 / 40.20
w=12 l=20  240 um2  0.37 V        0.083, 0.101%  0.106%      0.475, -0.265 LSB  85 ns at tt                   38.26 at tt
w=8 l=14   112 um2  0.38 V        0.127, 0.115%  0.106%      0.480, -0.291 LSB  48 / 50 ns                    40.05 / 40.20 / 40.15
=========  =======  ============  =============  ==========  =================  ============================  ======================

The runs are ``signoff sim model`` (schematic): w=10 l=10 at commit 6c3bed2
for the 40 samples and ss_cold and at commit c6643bd for tt and ff_hot,
w=12 l=20 in a scratch copy of fd12201 at tt only, and w=8 l=14 in a scratch
copy of c6643bd. w=8 l=14 is used. Its sigma follows the unit's length more
than its area, because at a fixed current a longer unit also runs at a higher
overdrive. The longest unit settled too slowly for the SNDR row, whose margin
is small at every corner because S/H 1's estimated sampling noise of about
42 nA rms sets a floor near 40.2 dB. With w=8 l=14, static is 1 LSB and wake
8.41 us at tt (scratch copy), and sh_tracking gives the matched S/H 0.072%
falling at tt, 0.026% at ss_cold and 0.102% at ff_hot, where the row is not
judged. In the CI run at commit a8900a7 stage_swing reads 132.0 mV at tt
with the w=8 l=14 S/H loading the node, against 113.7 mV with w=10 l=10.

The array unit sigma, 0.106% against the 0.1% of the budget, was measured on
the one unit geometry of the array and is listed as unmet. A 40-sample sigma
is known to about 11%, so the row needs about 15% more unit area to hold
with margin, and that adds to the vbp capacitance that sets the wake-up.

2.12 Full scale at the corners
------------------------------

The full scale is the ratio of the slice references to the current that
enters IREF, times the conveyor's gain over two. At commit 6a4eef6
``static`` read codes 36 to 124 one low at tt, 44 to 124 one high at ss_cold
and 84 to 124 two low at ff_hot, and ``wake`` read 118 for 120 at ff_hot
(CI run, schematic). Three causes were found and each was fixed where it
arose.

The IREF pin sits at the reference diode's gate, so the bench source's
10 MOhm to VDDA delivers more than its nominal 10 uA. The benches that judge
codes (``static``, ``wake``) and the two that compare with IREF
(``conveyor_dc``, ``bias_settling``) now read the current that enters the pin
with a 0 V source in series with it. The ideal code of each conversion is
taken against that current at its sampling instant, and the photocurrent is
set as a fraction of it (the code-centre level times the pin current over
10 uA), with the photodiode model's cpd and 1 GOhm kept. ``static`` prints
the pin's current and voltage as ``iref_pin_ua`` and ``iref_pin_v``, and
``wake`` prints ``iref_pin_v``. The pin voltages below are the ones the
datasheet must state.

The PMOS copies of the bias ran 1.47% below the pin current at ss_cold and
0.51% above it at ff_hot (scratch operating point at commit 6a4eef6, a unit
behind a w=4 cascode into 0.9 V). The sinks that feed the vbp diode have
their drains at vbp, 0.22 V at ss_cold and 0.74 V at ff_hot, while the
reference diode's drain sat at 0.44 and 0.56 V under a cascode on a fixed
line. The cascode's gate line vcr now sits one cascode Vgs above vbp. It comes
from a replica of the cascode whose source is vbp, fed by one small array
unit, and an eleventh sink takes that unit's current back out of vbp. At
ff_hot the pin (0.70 V) is below vbp, so the cascode runs in triode. It is
w=8 instead of w=2, which leaves nref 0.07 V below vbp instead of 0.10 V.

With the drains equal, the copies still differed by up to 0.4% at ss_cold
with the width of the cascode in front of them (w=4, 8 and 16 in the stage,
all at 4 um per 10 uA), because the units have about 50 mV of room there and
a narrow cascode sits some 10 mV lower. Behind the vbp diode's single w=40
cascode the w=4 copy ran 0.31% high at ss_cold (scratch operating point, with
a W=12 L=12 reference). The diode now has five cascodes of w=8, each on two
units, the middle of the stage's widths, which lowers every copy there by
about 0.12%.
``bias_settling`` now also carries a two-unit copy behind w=8 and a
four-unit copy behind w=16, whose gates follow vbp through a bench buffer,
and prints the worst of the three copies against the pin current as
``bias_copies_pct`` (row bias_copies).

The conveyor's pedestal, five units less four NMOS copies of two units,
multiplies the difference between its PMOS cascodes and the stage's by about
five. Its cascodes were twice the stage's width, and at ss_cold its
pedestal sat 79 nA above a quarter of slice 1's 2 Ib + Ra source, which is
the pedestal that slice 1 subtracts (``conveyor_dc``, commit 30f6462).
The drain source now has a w=8 cascode like Rb, and the output source a w=16
and a w=4 cascode in parallel, like 2 Ib + Ra and B together. The pedestal
then follows slice 1's units within 6.5 nA at every corner. The narrower
output cascodes lowered the conveyor's gain at ss_cold from 1.9981 to
1.9963, within the budget.

The contributors are listed below per corner. The budget for the macro's own
terms is a full-scale error within 0.25% and an offset within 0.15 LSB. The
full-scale figure is the conveyor's gain error less the error of slice 1's
2 Ib + Ra copy, and the offset is the conveyor's pedestal against slice 1's
units referred to the input (half of it, with the sign of the code shift).
Figures come from signoff sim on the schematic at commit 334d18f unless the
row says otherwise.

.. list-table::
   :header-rows: 1

   * - Contributor
     - tt
     - ss_cold
     - ff_hot
   * - IREF pin voltage (``static``)
     - 0.729 V
     - 0.768 V
     - 0.697 V
   * - IREF pin current, above the nominal 10 uA (``static``)
     - 10.107 uA, +1.07%
     - 10.085 uA, +0.85%
     - 10.128 uA, +1.28%
   * - bias copy behind w=4 against the pin, commit 6a4eef6 (scratch op)
     - -0.05%
     - -1.47%
     - +0.51%
   * - bias copies behind w=4, 8 and 16 against the pin (``bias_settling``,
       commit 30f6462)
     - +0.04, +0.01, 0.00%
     - +0.11, -0.13, -0.21%
     - +0.24, +0.22, +0.21%
   * - conveyor gain, before (commit 30f6462) and after
     - 1.9987, 1.9986
     - 1.9981, 1.9963
     - 1.9981, 1.9980
   * - conveyor pedestal against slice 1's units, before and after
     - +6.3, -6.5 nA
     - +78.6, -1.3 nA
     - +11.0, +1.5 nA
   * - full scale, macro terms
     - -0.07%
     - +0.03%
     - -0.31%
   * - offset, macro terms
     - -0.04 LSB
     - -0.01 LSB
     - +0.01 LSB
   * - slice transfer pedestal B (w=4) against 2 Ib + Ra (w=16) units
     - +0.04%
     - +0.32%
     - +0.03%

The ff_hot full scale is 0.06% outside the budget. The rest of the copy
error there is the 0.07 V by which nref stays below vbp, which the pin
voltage sets. A reference diode of W=12 L=12 raised the pin to 0.79 V at
ff_hot and brought the copies to 0.15% there, but it also raised the pin to
0.84 V at ss_cold, where the iref line then settled so slowly that
``bias_settling`` read 0.27% at the end of the 80-tick count and 6.84 us to
the 0.05% band. A larger iref precharge capacitor (58 and 66 um square) or a
weaker start-up follower on vcr did not recover it, and W=16 L=12 still took
5.84 us. In the first run of the wider bench copies, six more units on vbp
itself added some 40 pF to the line and slowed it as well, hence the bench
buffer.

The slices' transfer pedestal B comes through the stage's w=4 cascode, while
the next slice's 2 Ib + Ra comes through w=16, so the two differ by 0.32% of
10 uA at ss_cold. That difference lies in the stage's cascode widths and not
in the bias.

The converter then reads as listed below (signoff sim, schematic, commit
334d18f).

=======  ====================  ================================  ==========
Corner   static, worst error   codes off                         wake_us
=======  ====================  ================================  ==========
tt       0 LSB                 none                              8.41 us
ss_cold  1 LSB                 60, 68, 84, 92, 100, 116 and 124  8.41 us
                               one low
ff_hot   0 LSB                 none                              8.41 us
=======  ====================  ================================  ==========

At ss_cold the codes that read low do not follow a gain or an offset, since
codes 76 and 108 between them are exact, and the macro terms above add up
to less than 0.05 LSB there. ``wake`` reads 119 for its input at 120.5
there, within the one code that it allows, and 120 at tt and ff_hot.

The rows that the change touches were run again (signoff sim, schematic):
``conveyor_loop`` gives 65.5, 69.2 and 60.4 degrees at tt, ss_cold and
ff_hot (worst of 0.5 and 4 pF), ``bias_settling`` 0.0025, 0.018 and
0.0097% with the 0.05% band reached 3.79, 4.62 and 3.41 us after release
(commit dac57a3, which changes only a comment), and ``gain`` 1.9972, 1.9953
and 1.9961. At ss_cold the doubling gain was
1.9978 before, and a scratch run with the new bias and the old conveyor gave
1.9966. ``power`` reads 919.3 uA at tt (911.7 uA VDDA, 7.6 uA VDDD), against
920.7 uA before, because the replica unit replaces a w=8 l=2 unit of about
11.5 uA.

The nominal model run gives sndr_db of 40.18, 39.99 and 40.16 dB at tt,
ss_cold and ff_hot (``model``, commit 8334374), against 40.20 dB at ss_cold
for commit 6a4eef6 (scratch copy). A scratch run with the new bias and the
old conveyor gave 39.88 dB there. The characterisation still feeds the bias
from the bench source without reading the pin, and the model sets its sine
at -1 dBFS of the nominal 10 uA. At ss_cold the array's base scale rose from
0.9934 to 1.0071 of that 10 uA, because the copies no longer run 1.5% low,
so the sine sits 1.4% lower against the converter's full scale than before.
The characterisation needs the pin current as well, as the benches that
judge codes now have it.

``powerdown`` reads 3.17 uA at ff_hot (commit 334d18f), against 2.92 uA with
the bias of commit 6a4eef6 in a scratch copy of the same deck. The deck's
operating point has the converter running, and the analog part powers down
only in the transient, so vbp reaches VDDA about 2 us later and the current
still falls during the 2 to 4 us average (3.25 uA at 2 us, 3.14 uA at 4 us).
The same deck with 0 V sources added in the supplies of the bias, conveyor
and array reads 2.916 uA with either bias, of which the bias block draws
209.8 nA with the new design and 205.3 nA with the old. The 0.25 uA therefore
comes from the state that the deck settles in, and the new bias adds 4.5 nA
of leakage (the lvt replica with VDDA across it and the eleventh sink). In
the deck that reads 3.17 uA every comparator latch holds D = 1 through
power-down, and in the one that reads 2.916 uA every latch holds D = 0
(final node voltages of both scratch runs). Power-down does not set the
latch, which keeps the state of the operating point, so the figure depends
on it by about 36 nA a slice.

2.13 S/H stress, tracking and the slice listing
-----------------------------------------------

``sh_tracking`` reached its operating point only through ngspice's transient
fallback, after gmin and source stepping had failed (signoff sim at tt,
schematic, commit 6a4eef6). The bench starts with every phase low, and in
that state the held gates and the dummies' bootstrap capacitors float. The
deck now writes these nodes down with ``.ic``: the held gates at VSS, as
after power-down, so the first track is the one after power-down, and the
dummies' capacitors at VDDA. The operating point then converges directly.
``slice_op``, ``stage_swing`` and ``comparator`` start the same way.

The same deck gave 0.1054% at tt with its 0.1 ns step, 0.0996% with 0.05 ns
and 0.1266% with a 2 ns step limit (scratch copies of the tt run), so it
keeps the 0.1 ns step. Its held-current windows also took in the first
25 ns after a line step, which moves the held gate through the dummy, and
now end before it. The deck was shortened from 9.25 to 6.5 us.

With the defined start the small S/H still fell 0.092% at tt (scratch,
commit 6a4eef6 with the new deck). After six ticks and after 2 us of
tracking its gate agreed within 2 uV and its input current within 0.1 nA,
so the error came from the opening. The dummy's bootstrap turned on at the
edge on which the gate switch opened, and its bottom plate, reset to VSS
while tracking, took its charge from the line. The line and dn fell about
150 mV within 0.2 ns while the gate switch was still closing, and the held
gate followed part of that dip. How much it kept depended on the gate
switch's turn-off edge, which depended on the level that the bootstrap's
pull-down midpoint (pdm) had reached. That node charges through XPDC in weak
inversion for microseconds while the switch is on (1.40 V after 2 us, 1.35 V
after six ticks), so the held gate differed by 0.1 mV between a long and a
short track.

The dummy now turns on with drnb, about 3 ns after the gate switch has
opened, so its whole channel charge comes from the held gate and the line's
dip no longer reaches it. The small S/H's injection at 10 uA fell from
-0.55% to -0.31% at tt. Holding pdm at VDDA while on was tried first and
gave 0.184% at tt with the old dummy timing, and with the new timing 0.065%
for the small S/H but 0.107% for the matched one at ff_hot (scratch), so it
was not kept. The matched cascode change described below followed, and the
figures are from ``signoff sim`` (schematic, commit b2a3b7e).

==========================  ==========  ==========  ==========
Figure                      tt          ss_cold     ff_hot
==========================  ==========  ==========  ==========
small S/H rise              0.004%      0.003%      0.023%
small S/H fall              0.014%      0.005%      0.101%
matched S/H rise            0.000%      0.002%      0.007%
matched S/H fall            0.055%      0.011%      0.093%
device stress               2.68 V      2.65 V      2.77 V
doubling gain               1.9981      1.9964      1.9964
==========================  ==========  ==========  ==========

At ff_hot the row stays open at 0.101%. The small S/H's tracked gates agree
within 9 uV after six ticks and after 2 us, while its held gates differ by
0.12 mV (scratch copy of the ff_hot run at commit f27735c), so part of the
opening still depends on the time on, through pdm. The matched S/H falls
with a time constant of 53 ns there and is 0.29 mV from its final gate
after six ticks, about 0.15% of 10 uA, of which the opening's own history
takes back part. Six ticks are about seven time constants against the eight
that the matched sizing assumed, so its fall at ff_hot is limited by
settling, and holding pdm at VDDA, which removes the history, shows it.

The stress figure is the largest voltage between any two terminals, bulk
included, of every device of both S/Hs and their bootstraps over the run.
At every corner it is set by a boosted gate (line plus about 0.9 VDDA)
against the grounded p-substrate under the switch, the dummy, the bootstrap
switch XBS, XPGH and the drain of XPDC. This needs the boosted NMOS devices
in isolated p-wells tied to their sources. Without the bulk, the drain
switch's gate and dn still reach 2.08 V at ff_hot in normal steps (dn at
VDDA and the gate below VSS at the track start), and the first track after
power-down puts 2.15 to 2.25 V between the gate switch's gate and the held
gate there (scratch copy of the ff_hot run).

A scratch copy of the tt and ff_hot runs at commit b2a3b7e tied the bulks of
the boosted devices to their sources, as isolated p-wells would (XSG and XSD
to g, XSI to the line, XBS and XPGH to bb, XPDC to pdm). The bulk terms then
vanish, and the figure falls to 2.55 V at tt and 2.68 V at ff_hot. What is
left is set by the held gate starting at VSS: the dummy's gate rides on the
line while the held gate is still at VSS (2.55 to 2.68 V) and the gate
switch's gate meets a held gate at VSS on the first track (2.11 to 2.27 V).
At ff_hot the bootstraps' own devices also reach 2.14 to 2.21 V, because
the boost is about 0.9 VDDA there. sh_tracking reads 0.058% at tt and
0.099% at ff_hot in that copy. Meeting the row needs isolated p-wells, a
boost near 0.6 VDDA, which the switches without body effect can still use
at ss_cold, and a held gate that does not start at VSS after power-down. The
row is listed as unmet.

``slice_op`` was an operating point with static phases, which never charged
the bootstraps, so the switches did not conduct and the residue nodes
railed. It is now a 5.25 us transient from the defined start with the real
S/H phases. Four conversions hold 10.2, 19.8, 20.2 and 29.8 uA, and each
device is read 100 ns into the hold (clamp state, slice 4's units) and
15 ns before the end of the transfer into the next slice's matched S/H
(transfer state, slice 1's units). The lvt cascodes XMC and XOC, which the
static listing had put 20 to 48 mV above Vdsat at ff_hot, are not listed at
any corner once the nodes no longer rail.

The first transient listing (commit f27735c) gave 4 devices at tt and at
ff_hot, the next S/H's memory units at 29.6 uA, 38 to 40 mV above Vdsat at tt
and -4 to 1 mV at ff_hot. A matched unit (w=8 l=14) has about twice the
Vdsat of a small one, while its drain sat where the shared cascode size put
it, vcnm less the Vgs of a w=4 cascode at 30 uA. The cascode width now
follows the memory: w=4 for the small S/H and w=12 for the matched one, and
the output cascode keeps twice that (w=8 and w=24), so memory and output
drains still sit alike. In a scratch copy of the ff_hot listing, w=8 left
the matched units 58 mV above Vdsat and w=12 left them 84 mV and the cascode
88 mV. The small slices are unchanged.

The listing then reads as follows (signoff sim, schematic, commit b2a3b7e).

=========  ==========  ===================  ==========================================
Corner     Devices     Smallest margin      Devices short of 50 mV
=========  ==========  ===================  ==========================================
tt         0           117.7 mV
ss_cold    48          39.3 mV              A and R array units of slices 1 and 4,
                                            39 to 46 mV at every held current
ff_hot     0           55.4 mV
=========  ==========  ===================  ==========================================

At ss_cold the array units' drains sit at vcp plus the Vsg of their stage
cascodes, and the units keep 39 to 46 mV where the I units keep 52 mV. A
wider XPAC would lower pa, but the clamp-state XPAC keeps only 87 mV at
ss_cold, and its edge bounds the compare swing that stage_swing judges, so
the fix belongs to the vcp level and the row is listed as unmet.

``stage_swing`` and ``stage_kick`` already held their S/H for 250 ns before
it tracked, so its bootstraps were charged by the real phases, but the held
gates started from whatever the operating point gave. They now start from
the written-down state, as does ``comparator``, whose next S/H holds
throughout. The figures are from ``signoff sim`` (schematic, commit f27735c,
and tt again at commit b2a3b7e, which differs only in the matched cascodes).

==================================  ==========  ==========  ==========
Row                                 tt          ss_cold     ff_hot
==================================  ==========  ==========  ==========
stage_swing                         131.9 mV    52.1 mV     127.4 mV
stage_kick                          0.3 uV      21.7 uV     1.9 uV
comparator_resolution               0           0           0
comparator_resolution_low_supply    0           0           0
==================================  ==========  ==========  ==========

comparator_resolution_low_supply now runs at 1.62 V at every corner instead
of ff_hot alone, and every row of this section is judged at every corner.

2.14 Conveyor lag as measured
-----------------------------

The model held the conveyor's pole at the mean of its three small-signal
runs, while the runs themselves show the lag rising with photocurrent. A lag
that rises with the input delays the top of a sine more than its bottom and
makes a second harmonic, which a mean hides. The characterisation now runs
the small-signal deck at 0, 1, 2.5, 5, 7.5 and 10 uA, and the model takes
tau_c(I) from that table. A model test with a lag rising 4.5 ns a microampere
gives the second harmonic k A w / 2 within 10%, and a constant lag gives
none.

The lags and the SNDR are listed below, from ``signoff sim model --samples
0`` at each corner at commit 9929f10 with the model change (schematic). S/H
1's tracking lag falls with current while the conveyor's rises, so the two
partly cancel, but the conveyor's curve is the steeper.

=================================  ===============  ===============  ===============
Figure                             tt               ss_cold          ff_hot
=================================  ===============  ===============  ===============
conveyor lag, 0 to 10 uA           17.3 to 22.8 ns  14.7 to 20.0 ns  19.7 to 25.1 ns
conveyor lag, 5 uA                 19.2 ns          16.5 ns          21.5 ns
S/H 1 tracking lag, 10 to 30 uA    5.2 to 3.4 ns    4.6 to 2.8 ns    5.7 to 3.8 ns
S/H 1 sampling noise               42.2 nA          44.7 nA          42.4 nA
sndr_db                            39.76            39.86            39.86
=================================  ===============  ===============  ===============

sndr_nyquist was therefore missed at every corner. S/H 1 tracks the
conveyor through its memory's 1/gm with a time constant of 3 to 5 ns, so it
samples the conveyor's broadband output noise over some 40 MHz. A MIM
capacitor XCF on the conveyor's output narrows that band. Its pole, set by the
memory's gm, gives a lag that falls with the held current, while the
conveyor's own lag rises, so the size is chosen for the flattest sum as well
as for the noise. The candidates are listed below (``signoff sim model
--samples 0``, schematic, scratch copies of commit 9d525d8; the lag column is
the conveyor's output current with XCF, at 0, 5 and 10 uA).

==========  =======  ========================  ===============  ========  ========  ========
XCF         Corner   Lag at 0, 5 and 10 uA     S/H 1 noise      SNDR tt   ss_cold   ff_hot
==========  =======  ========================  ===============  ========  ========  ========
none        tt       17.3, 19.2, 22.8 ns       42.2 nA          39.76     39.86     39.86
23 x 23 um  tt       28.9, 27.8, 30.2 ns       28.1 nA          41.44
26 x 26 um  tt       32.1, 30.1, 32.2 ns       26.5 nA          41.52     41.63     41.47
32 x 32 um  tt       39.8, 35.8, 37.0 ns       23.8 nA          41.29     41.43     41.49
==========  =======  ========================  ===============  ========  ========  ========

XCF is 26 x 26 um, which gives the highest SNDR at the worst corner. The
project row sndr_margin holds the model's SNDR to 41 dB at every corner. The
sampled noise stays above the 23 nA of the budget, because a larger capacitor
adds more mid-range sag than it removes noise. The conveyor's loop is closed
at its input and does not see XCF (conveyor_loop, 60.4 deg at ff_hot with
4 pF, unchanged).

2.15 Power-down leakage
-----------------------

powerdown_current read 2.91 uA at ff_hot against the 3 uA of the
specification, and an operating point of the power-down deck put about
1.9 uA of it in the phase drivers. A scratch sweep of one pfet_01v8 of w=1
at ff_hot, off with 1.98 V across it, gave 52 nA at l=0.15, 2.5 nA at
l=0.18 and 5 pA at l=0.25, with 253, 234 and 150 uA of on-current. The same
nfet_01v8 passes 0.05 nA at l=0.15. The short PMOS bin has the low threshold,
so every PMOS of the phase driver is now l=0.18. One driver then leaks 2.7 nA
with its input low and 5.2 nA with it high, against 273 and 257 nA before,
and the doubling gain and the comparator rows hold (``signoff sim gain
comparator``, 1.998 to 1.9996 and 0 wrong decisions at every corner,
schematic).

The power-down current is listed below by block at ff_hot, from a scratch
copy of the power-down deck with an ammeter on each block's VDDA, at commit
58f05b5 with the new phase driver (schematic). The total was 1.04 uA, with
0.40 uA at ss_cold and 0.08 uA at tt (``signoff sim powerdown``).

==========================  ===========
Block                       VDDA, nA
==========================  ===========
seven phase drivers         21
bias                        198
conveyor                    0.5
source array                -176
slice 1                     120
slices 2 to 7, each         145 to 146
total                       1037
==========================  ===========

Most of what is left sits in the slices, whose gate logic, latches, S/H
drain changeover and bootstrap pull-ups still hold l=0.15 PMOS devices. The
array returns current to VDDA, because its drains are held above it in
power-down by nodes that leak from the slices.

The logic PMOS of the stage (cascode gate drivers, catch gates, clamp and
steering gates) and of the comparator's latch and dummy drive are now l=0.18
as well. The comparator latch keeps through power-down the state that the
operating point gave it, and with l=0.15 the two states differed by some
36 nA a slice at ff_hot (section 2.12). With every change merged,
``signoff sim powerdown comparator stage_swing gain`` at commit b3b26e4 with
the longer PMOS gave 0.31 uA at ff_hot, 0.40 at ss_cold and 0.08 at tt, no
wrong decision at any corner or at 1.62 V, a swing of 52.5 to 131.9 mV, a
kick of at most 20.6 uV and a doubling gain of 1.9976 to 1.9996 (schematic).

2.16 S/H stress and the bootstrap level, attempt not kept
---------------------------------------------------------

A rework of the S/H for sh_stress and for sh_tracking at ff_hot was simulated
and not merged. It put the gate switch, the dummy, the drain switch and the
bootstrap's XBS, XPGH and XPDC in isolated p-wells tied to their sources,
shrank the bootstrap capacitors from 7 x 7 um to 2.4 to 3.4 um, which lowers
the boost from about 0.9 VDDA to 1.31 to 1.37 V at tt and ff_hot and 1.14 to
1.23 V at ss_cold, made the bootstrap's PMOS and the S/H's XSH and XIP
l=0.18, and narrowed the matched unit from w=8 to w=6 at l=14, because with
the leakage gone the matched S/H's 53 ns fall at ff_hot read 0.137%.

With every other change of this section merged (a scratch merge of commit
008782d with that rework, ``signoff sim gain sh_tracking static model`` at
every corner, schematic), sh_tracking read at most 0.082% and static 0 LSB
at every corner, but sh_stress still read 2.38 to 2.62 V, doubling_gain fell
to 1.9936 at ss_cold against 1.994, and the matched mirrors' ratio sigma rose
to 0.161% at tt against 0.14%. The narrower unit runs at a higher overdrive,
but its sigma did not hold as the square-law estimate says. The rework was
therefore not kept. Its figures show what the next attempt needs:

* The worst stress pair is the dummy's gate against the held gate before the
  first track after power-down. The dummy is on through power-down, so its
  capacitor refills to VDDA, and the S/H cannot tell power-down from a hold
  with its own ports. A power-down input to the S/H, or tracking during
  power-down, is needed.
* Without that pair the reworked bootstrap still reached 2.02 V at tt and
  2.18 V at ff_hot, where the internal nodes step 0.1 to 0.2 V past the
  rails as the small capacitors switch, and at ff_hot the phase driver's
  output into the S/H overshoots VDDA to 2.06 V by itself.
* The bootstrap's l=0.15 PMOS leak its capacitors while on, so the opening
  depends on how long the switch tracked. l=0.18 there took the small S/H's
  fall at ff_hot from 0.101% to 0.044%, and the matched S/H then needs more
  speed at ff_hot from something other than a narrower unit.

2.17 Crossings
--------------

``make crossings`` ran each block's shortest bench at eight crossings of the
specification's ranges and powerdown and wake with VDDA and VDDD at opposite
ends, at commit fcfb551 (schematic, before the rework of section 2.16 was
simulated). It took about 20 minutes on six cores. The README, section 7.1,
gives the table. Four rows missed at a crossing:

* stage_swing reached 204.8 mV at ff_cold, 199.7 mV at ss_cold_high_supply and
  158.6 mV at sf against 135 mV. The catches of the swing limiter take their
  distance from the dump from weak-inversion replicas, and at high supply and
  low temperature the clamped level and the catch levels sit further apart.
  Not yet mended.
* slice_saturation listed 9 devices at ff_hot_low_supply and at ss_hot, not
  yet examined.
* sh_tracking read 0.1227% at ss_hot, slow devices at 85 C and 1.62 V. The
  CI corners read at most 0.097% on the final netlist, whose bootstrap and
  logic leakage fell after the run.
* sh_stress missed at every crossing, as at the CI corners.

Each stands in signoff/pending. doubling_gain, conveyor_stability,
bias_copies, bias_settling, comparator_resolution, stage_kick, powerdown and
wake were met at every crossing.

``make crossings`` ran again at commit fdea360, with the netlists of the CI
run at commit 9c9fd81 (the vcp line of section 2.21 and the bias_loop bench
added), in 19 minutes on eight cores. stage_swing read 204.7 mV at ff_cold,
199.6 mV at ss_cold_high_supply and 158.3 mV at sf, slice_saturation 9
devices at ff_hot_low_supply and ss_hot and 7 at fs, sh_tracking 0.1228% at
ss_hot, and sh_stress missed at every crossing. Every other row, bias_loop
included, was met at every crossing. The README, section 7.1, gives the
table.

The reworked bias adds one local loop. The vcr line is a replica of the
reference cascode with its source on vbp, so vbp sets the reference diode's
drain, whose Vgs sets the sinks that pull vbp. Section 2.18 gives the row
that shows its stability.

2.18 Stability of the vcr loop
------------------------------

The vcr replica closes a positive loop. A rise of vbp lifts vcr and the
reference cascode's source nref, the reference diode then needs less gate for
its fixed current, and the eleven sinks on iref pull less from vbp. The loop
gain is the reference diode's gds over gm, times the sinks' gm over the vbp
diodes' gm, times the replica's follow factor, about 0.003.

``bias_loop`` shows the loop's stability at every corner. It is a small-signal
bench of the bias with the source array as its load, every unit draining into
0.9 V, and one PMOS copy behind a stage cascode. It reads the response from
the IREF pin current to the copy and the impedances of the vcr and vbp lines
from 1 kHz to 1 GHz, and the row ``bias_loop_peaking`` holds the largest
peaking of the three to 0.3 dB, the peaking of a second-order loop with
60 degrees of phase margin. Every response falls monotonically from 1 kHz,
so the figure is 0 dB at tt, ss_cold and ff_hot and at the eight crossings
(signoff sim ``bias_loop``, schematic, commit 9cc99c6, and the CI run at
commit 9c9fd81). The response's bandwidth is 337 to 359 kHz at the CI
corners.

A scratch copy of the tt, ss_cold and ff_hot runs opened the loop at the
reference cascode's gate, which is capacitive, with a series source. The loop
gain read -49.9, -48.6 and -51.1 dB at 1 kHz with a phase of 180 degrees
(positive feedback), and stayed below -9.7 dB up to 1 GHz, where capacitive
feedthrough raises it. With the magnitude below one at every frequency the
loop cannot oscillate or latch, whatever its phase.

2.19 Input path on two coherent records
---------------------------------------

The input_path bench checks the model's lags on transistors (R34). It
simulates the bias, the source array, the conveyor with the photodiode model
(2 pF and 1 GOhm), S/H 1 with slice 1's stage and comparator, and slice 2's
S/H as the load of the transfer, with the phases of the sequencer from phase
drivers and reltol 1e-5. S/H 1 is fed from its own supply, whose current
while holding is the held current. Two records at -1 dBFS of 10 uA are run,
7 cycles and 1 cycle in 16 samples, each after one lead conversion. Their
16-point DFTs give the second and third harmonics at bins 2 and 5 and at
bins 2 and 3. Both records take the same 16 phases of the sine in another
order, so once the 7-cycle record is sorted by phase, a static curve gives
both the same samples. The difference of the two sorted records is therefore
the lag's share, and the turn of its fundamental gives the mean lag. The
model's own records come from the characterisation's operating and
small-signal decks at the same corner, run by the same command, with S/H 1's
held current taken as the model computes it.

The held current steps when the transfer starts in tick 2, by +6.5 nA and
-4.3 nA in two conversions of the first tt run with different codes. It is
therefore read over ticks 3 to 8, the part of the hold that slice 2's S/H
samples.

The figures are listed below (``signoff sim input_path`` at each corner,
commit 51db228, schematic for the transistors and model for the model). The
project row input_path_harmonics holds the larger harmonic at 7 cycles to
-54 dBc and is met at every corner.

========================================  ==========  ==========  ==========
Figure                                    tt          ss_cold     ff_hot
========================================  ==========  ==========  ==========
second harmonic, 7 cycles, transistors    -61.04 dBc  -59.80 dBc  -60.41 dBc
third harmonic, 7 cycles, transistors     -58.77 dBc  -59.02 dBc  -58.36 dBc
second harmonic, 1 cycle, transistors     -65.04 dBc  -67.61 dBc  -61.56 dBc
third harmonic, 1 cycle, transistors      -73.95 dBc  -74.56 dBc  -77.54 dBc
lag's second harmonic, transistors        -64.73 dBc  -62.26 dBc  -68.78 dBc
lag's third harmonic, transistors         -60.45 dBc  -60.61 dBc  -59.26 dBc
second harmonic, 7 cycles, model          -63.49 dBc  -61.12 dBc  -65.46 dBc
third harmonic, 7 cycles, model           -58.18 dBc  -58.37 dBc  -57.92 dBc
second harmonic, 1 cycle, model           -77.15 dBc  -76.19 dBc  -71.92 dBc
third harmonic, 1 cycle, model            -74.98 dBc  -75.19 dBc  -74.46 dBc
lag's second harmonic, model              -65.02 dBc  -62.53 dBc  -68.51 dBc
lag's third harmonic, model               -59.48 dBc  -59.69 dBc  -59.23 dBc
mean lag, transistors                     34.00 ns    29.75 ns    36.72 ns
mean lag, model                           34.36 ns    30.55 ns    36.93 ns
sample -1 against sample 15               0.16 nA     0.34 nA     0.72 nA
========================================  ==========  ==========  ==========

The larger harmonic at 7 cycles is the third at every corner, and it is
mostly the lag's. The conveyor's lag is lowest near mid-scale (30.1 ns at
5 uA against 32.0 and 32.1 ns at 0 and 10 uA at tt), and a lag with that
curvature delays both ends of the sine more than its middle, which makes a
third harmonic that grows with frequency. The model puts the lag's harmonics
within 1.0 dB of the transistors' at every corner. Its mean lag is 0.21 to
0.79 ns longer. S/H 1's gate switch passes a Vgs of 0.4 V 0.38, 0.43 and
0.34 ns after the end of tick 15 at tt, ss_cold and ff_hot (scratch copies
of the bench's deck at commit 51db228, schematic), and the model samples at
the end of tick 15 itself. Counted in, the two lags agree within 0.02 ns at
tt, 0.36 ns at ss_cold and 0.13 ns at ff_hot.

The model carries no static second harmonic beyond the conveyor's DC curve.
At 1 cycle the transistors' second harmonic stands 8.6 to 12.1 dB above the
model's, so the model's second harmonic at 7 cycles reads 1.3 to 5.1 dB low.
Its source was not isolated. A scratch probe of the current entering S/H 1
just before sampling could not separate the memory's current from the
gate's charging current. The margin to the row is smallest at ff_hot, at
4.4 dB. The third harmonic follows the curvature of the summed lag, which
the size of XCF trades against the sampled noise (section 2.14).

The samples from 0 to 15 are taken in the second to seventeenth conversions.
Sample -1 is taken in the first, which starts in tick 8 from written-down
held gates and charged bootstrap capacitors. It differs from sample 15,
taken at the same phase, by at most 0.72 nA, so one lead conversion is
enough. In a run with two lead conversions, the first sample after the start
already lay within 0.03 nA of the sample 16 later at tt.

The bench exceeds its allowance of 2 minutes on one idle core. The tt run at
commit 51db228 took 169 s of wall time, 121 s for both records and 47 s for
the characterisation's decks. The machine was shared during the run, with a
load average of about 3.5 on 8 cores, so the idle figure is lower but was not
measured. The first form of the deck took 334 s (263 s and 71 s). The
attempts are listed below, each on one record of 7 cycles at tt (scratch
copies, schematic).

==================================================  ===========  ====================================
Change                                              Time points  Effect
==================================================  ===========  ====================================
first form, 1 ns largest step, default solver       36,135       reference
KLU and 10 ns largest step                          21,085       kept, held currents within 0.49 nA
                                                                 and harmonics within 0.015 dB
and 0.5 ns phase edges                              21,200       not kept, held currents moved
                                                                 5.6 nA
and method = gear                                   28,511       not kept, slower
and itl4 = 40                                       21,085       not kept, no change
one lead conversion from tick 8 instead of two      about 8%     kept, 17.05 us simulated
                                                    fewer        instead of 18.6 us
characterisation without its noise runs             6 s less     kept
==================================================  ===========  ====================================

Nearly every remaining time point lies in the first 5 ns after a phase edge,
where the phase drivers, the bootstraps and the latch switch, about 200
points an edge at reltol 1e-5. The time therefore follows the 34 us of the
two records and their five edges a conversion. A shorter run would need
fewer edges or a smaller circuit, and the characterisation's decks, which
simulate all seven slices, take a quarter of it.

2.20 Mismatch samples at the slow and fast corners
--------------------------------------------------

The DNL rows bind at every corner, while the locked rows judge the 40
mismatch samples at tt. ``make mismatch-corners`` runs the model bench's 40
samples at ss_cold and ff_hot with transient and small-signal runs, but its
transient part runs on its own copy of the bias, sender and receiver cells,
which draws its own mismatch, and the sender's held gate is driven with the
levels found on the operating part's copy (the comment above
``transient_part`` in ``viomonitor/characterise.py``). The sender's decision
error therefore carries the difference between two draws of the same slice,
and the model applies it as a comparator offset that the circuit does not
have, because each comparator reads its own residue node. That target's DNL,
missing-code and SNDR figures do not describe the circuit, and none is given
here.

The sigmas that ``make mismatch-corners`` at commit 0c5d05f read from the
operating part (schematic) stand: the source unit's sigma is 0.198% at ss_cold and
0.114% at ff_hot, and the mirror ratios' of slices 2 and 3 0.182% and
0.177% at ss_cold and 0.129% and 0.125% at ff_hot. The source unit and
mirror-ratio rows judge them at tt.

Fix: none yet. The DNL over the samples at ss_cold and ff_hot stands in
signoff/pending as ``mismatch_corners`` until each sample's transient runs on
the same draw as its operating part.

2.21 Cascode gate line at the corners
-------------------------------------

slice_saturation listed 49 devices at ss_cold, the A and R array units of
slices 1 and 4 at 36.7 to 46 mV above Vdsat. A copy of the ss_cold run with
the vcp replica's nodes saved (scratch, commit 0c5d05f, schematic) showed
that the replica never regulated. Its unit XPC1 carried 4.3 uA with 53 mV
across it, because the w=0.42 l=1 diode XPC2 above the sink needed 1.53 V,
and the sink XNC sat in triode with 38 mV across it. vcp was therefore the
triode drop of XNC at whatever current the squeezed unit passed, 38.5 mV at
ss_cold, 88 mV at tt and 164 mV at ff_hot, and no device followed the
units' saturation edge. The same holds at every corner, since XNC is in
triode at all three.

At ss_cold the room is small from both sides. An array unit keeps
VDDA - vcp - Vsg(XPAC) - Vdsat above its edge, and XPAC in the clamp state
at x = 0 keeps vcp + Vsg(XPAC) - res - Vdsat(XPAC), where res sits 118 mV
above the dump because the clamp's transmission gate is weak at 1.1 V and
1.62 V. The two margins were 36.7 and 84.1 mV, so only about 21 mV is left
once each keeps 50 mV, and vcp must sit between VSS and about 22 mV there.
At ff_hot the binding device is the transfer pedestal's cascode XPIR in
the transfer state, which needs vcp above about 87 mV.

vcp now comes from a narrow diode XPC2 (w=0.42 l=2.5) from VDDA into XNC,
and the replica unit is removed. The table lists vcp, read in an operating
point of the bias with a slice-1 and a slice-4 stage in the clamp state
(scratch), and the listing (``signoff sim slice_op``, schematic, before at
commit 0c5d05f and after at commit db88171).

=======  ============  ============  =========================  =========================
Corner   vcp before    vcp after     Devices, smallest margin   Devices, smallest margin
                                     before                     after
=======  ============  ============  =========================  =========================
tt       88.1 mV       46.4 mV         0, 116.1 mV                0, 91.5 mV
ss_cold  38.5 mV       19.9 mV         49, 36.7 mV                0, 51.9 mV
ff_hot   164.3 mV      88.8 mV         0, 52.3 mV                 0, 51.9 mV
=======  ============  ============  =========================  =========================

Both new margins of 51.9 mV are set by vcp, the A units of slice 4 at
ss_cold and XPIR of slice 1 at ff_hot, so the row is met with less than
2 mV to spare at either end. A diode of l=3 gave 54.7 mV at ss_cold and 3
devices at ff_hot (XPIR at 38.1 mV). The rows that share the line were run
again at commit db88171 (signoff sim, schematic).

==================================  ==========  ==========  ==========
Row                                 tt          ss_cold     ff_hot
==================================  ==========  ==========  ==========
bias_settling                       0.0026%     0.0138%     0.0092%
bias_copies                         0.037%      0.141%      0.245%
stage_swing                         131.4 mV    52.1 mV     127.0 mV
stage_kick                          2.2 uV      14.2 uV     4.0 uV
comparator_resolution               0           0           0
comparator_resolution_low_supply    0           0           0
doubling_gain                       1.9996      1.9983      1.9984
==================================  ==========  ==========  ==========

The whole converter was run at ff_hot, where vcp moved most (signoff sim,
schematic, commit db88171, after ``make all``): ``wake`` reads 8.41 us and
``static`` 0 LSB. ``power`` reads 918.9 uA at tt (910.5 uA VDDA, 8.4 uA
VDDD), against 921 uA before, because the replica unit is gone.

The crossings do not follow. The same listing gives the figures below
(``signoff sim`` on the crossings configuration, schematic, commits 0c5d05f
and db88171; the fs and sf figures before the change come from scratch
copies of the tt run with those corners' models).

=====================  =========================  =========================
Crossing               Devices, smallest margin   Devices, smallest margin
                       before                     after
=====================  =========================  =========================
ss_hot                 9, -43.5 mV                9, -68.6 mV
ff_hot_low_supply      9, -12.2 mV                9, -45.6 mV
fs                     0, 67.1 mV                 7, 25.9 mV
sf                     0, 111.9 mV                0, 112.2 mV
=====================  =========================  =========================

The lower vcp costs the PMOS cascodes (XPAC, XPIR, XPID, XPRD, XPRR) at
every hot or fast-PMOS crossing, and fs, which passed before, now lists 7 of
them. At ss_hot and ff_hot_low_supply the output cascode XOC of the
clamp-state stage at 29.8 uA is listed as well, 34.3 and 43.3 mV above
Vdsat, with or without the change.

The window for vcp was estimated at each corner from the full listing of
the old design, each margin moving about 0.8 mV for a millivolt of vcp
(scratch copies of ``slice_op``). It is 0 to 22 mV at ss_cold, 87 to
540 mV at ff_hot, 0 to 283 mV at tt, 82 to 333 mV at fs, 155 to 169 mV at
ff_hot_low_supply and up to 234 mV at sf. At ss_hot there is none: the array
units and the cascodes XPAC, XPIR and XPID together lack about 40 mV in
both states, because slow PMOS devices at 85 C have more Vdsat and the
dump at 50 uA and the matched S/H input at 30 uA sit near 1.08 V. The
transfer state there is set by the next S/H, and the clamp state by the
dump and the transmission gate. A vcp line alone cannot mend ss_hot.

The other crossings need vcp to rise about nine times from ss_cold to
ff_hot_low_supply at one supply, while a generator whose output rests on a
triode sink at ss_cold rises only two to five times. Each of the following
was tried in a scratch operating point of the bias and two stages at nine
corners (the CI corners and six crossings) and not kept.

* A second iref sink on the old replica, or a longer diode in it, lowered
  vcp at every corner alike and left fs with XPAC 20 to 40 mV above its
  edge.
* A replica of XPAC on a copy of the dump and the transmission gate, with a
  diode of the cascode's density on the same source node, had two operating
  points. In the second, vcp rose to 0.5 to 0.9 V, the vbp diode's
  cascodes cut off and vbp fell, because the replica is fed from vbp.
* An lvt source follower from vbp gave vcp near 0 at every slow corner, its
  threshold being too large against vbp's 0.22 to 0.38 V.
* A PMOS follower from vbp with a narrow diode down to vcp behaved like the
  first attempt.

Every window above is met by vcp near 0.9 vbp - 0.18 V, or vbp - 0.215 V
within about 5 mV, which a level shift of vbp that works down to a few
millivolts would give. The next attempt should build that shift without
loading vbp and without a sink on vcp that must stay saturated at ss_cold.

2.22 Swing limiter at high supply and low temperature
-----------------------------------------------------

stage_swing read 204.8 mV at ff_cold (``signoff sim`` on the crossings
configuration, schematic, commit 0c5d05f), all of it in the x = 0 case. The
node was clamped at 0.977 V, with the dump at 0.970 V, and rose to
1.182 V before XLP took the 20 uA. At tt it was clamped at 1.038 V and
caught at 1.170 V (131.9 mV), and at ss_cold clamped at 1.121 V and caught
near 1.17 V. The upper catch therefore sits near 1.17 to 1.18 V at every
corner, while the clamped level moves with the dump and the clamp's drop.
At ff_cold the replica dump dr was 0.937 V and the catch gate gps 0.160 V,
so XLP needed 1.01 V of Vsg for 21 uA, against the 0.78 V at which XRP
carries 0.77 uA. At -40 C the 20 uA of a w=16 l=0.15 device lie well above
weak inversion, and the bulk at VDDA adds a body effect that grows with the
supply, so the replica's weak-inversion ratio no longer sets the distance.
XLP and XRP were both doubled in width, which keeps their ratio and brings
XLP's 20 uA nearer weak inversion, in scratch copies of the x = 0 case
(ff_cold at commit 0c5d05f, tt at commit db88171). The rise fell only from
204.8 to 199.2 mV at ff_cold and from 131.4 to 123.0 mV at tt, so the
strong-inversion part is small, and most of the distance lies between the
replica dump dr and the clamped level and in the body effect of the
catch pair, whose bulk is VDDA. A catch whose replica follows the clamped
level, with the clamp's drop, and whose pair sits in its own n-well is the
next thing to try, and it must keep the node conductance at ff_hot that
comparator_resolution needs. The row stays listed with its figures of
204.8 mV at ff_cold, 199.7 mV at ss_cold_high_supply and 158.6 mV at sf.

2.23 S/H power-down input and device stress, attempt not kept
-------------------------------------------------------------

A second rework of the S/H for sh_stress was simulated on commit 0c5d05f and
not merged, because it took sh_tracking and wake out of their limits at
ff_hot. It gave the S/H a power-down input, pd, wired from the fast output
of the pd_analog phase driver through both slice cells and the converter. The gate
switch and the dummy sit in an isolated p-well on g, the drain switch in its
own p-well on the line, and the bootstrap's XBS and XPGH in a p-well on the
bottom plate and XPDC in one on pdm. Every p-well sits in one deep n-well on
VDDA. The bootstrap capacitors shrank from 7 x 7 um to 3, 3.4 and 2.8 um
(gate switch, drain switch, dummy), which gives 1.26 to 1.29 V of boost at tt
and ff_hot, and every PMOS of the bootstrap and XSH, XIP became l=0.18.

The dummy was enabled by a latch that pd clears and the first track sets,
so it stays off through power-down and until the S/H has tracked once. Gating
it with pd alone was not enough. The bench releases pd 50 ns before the first
track, and in that hold the dummy turned on with its gate on the line above a
held gate at VSS.

Four faults were met on the way. Each is listed with its cause and fix.

* The kit's pw2dn and ps2dn diodes at the drawn well areas stopped the
  transient at the first track with a time step of 1.25e-22 s, at every
  corner tried. Their series resistance, 900e-12 Ohm over an area given in
  square micrometres, is some 50 pOhm. The same deck ran with plain
  capacitors of 4 fF in their place, and with the diodes at 0.01 um2.
  The p-well junctions were therefore estimated loads to VDDA (6 fF on g and
  on the line, 5 fF on the bottom plate, 4 fF on pdm), like the wire loads,
  and their leakage was not simulated.
* The drain switch's p-well was first put on g, the lowest of its nodes.
  Its dn junction then coupled the hold step of dn to VDDA into the held
  gate, and the doubling gain fell to 1.9596 at ss_cold (signoff sim
  ``gain``, schematic, scratch). On the line it gives 1.9944.
* The NOR gates of the latch first had drn on the upper PMOS of each stack.
  Its edge lifted the floating stack node 0.3 V above VDDA, 2.30 V against
  qb at ff_hot and 2.12 V at tt. drn now drives the lower PMOS, the upper
  one is w=0.84 and the stack node has a 2 um2 diffusion.
* At the start of each track the boosted gates lifted dn to 2.00 V at tt
  while XSH let go. A 3 x 3 um MIM capacitor from dn to VDDA holds it.

The figures before and after are from ``signoff sim`` (schematic). After is
commit 37039b5. Before is commit 0c5d05f at tt and ff_hot for sh_tracking and
sh_stress. The other before figures are those of section 2.13 (commit
b2a3b7e), except the doubling gain at ss_cold, 1.9976 in the CI run at commit
278892b. ss_cold was not rerun before the change.

=======================  ==========  ==========  ==========  ==========  ==========  ==========
Figure                   tt before   tt after    ss_cold     ss_cold     ff_hot      ff_hot
                                                 before      after       before      after
=======================  ==========  ==========  ==========  ==========  ==========  ==========
sh_tracking              0.0481%     0.0452%     0.011%      0.0113%     0.0966%     0.2013%
small S/H fall           0.0108%     0.0083%     0.005%      0.0037%     0.0966%     0.1446%
matched S/H fall         0.0481%     0.0452%     0.011%      0.0047%     0.0961%     0.2013%
sh_stress                2.682 V     1.977 V     2.65 V      1.810 V     2.806 V     2.145 V
doubling_gain            1.9981      1.9981      1.9976      1.9944      1.9964      1.9971
=======================  ==========  ==========  ==========  ==========  ==========  ==========

sh_stress is met at tt and ss_cold. At ff_hot VDDA is 1.98 V, so every
device with one terminal at each rail already sits at the limit, and any
edge that takes a node past a rail adds to it. All 114 devices listed over
1.98 V at ff_hot are of that kind. The worst are the dummy enable and the
latch (dmy and qb reach 2.14 V as the dummy's bootstrap switches), and on the
earlier cut pdm and the pulled-down switch gates went 0.15 V below VSS as the
off input fell, while the phase drivers' outputs went 20 to 80 mV past the
rails. Meeting the row at ff_hot needs every node of the S/H to stay within
the rails on every edge, which no static CMOS gate does, or a limit above
the supply for edges.

sh_tracking is met at tt and ss_cold, but fails at ff_hot at 0.201%, against
0.0966% before. The small S/H's fall reads 0.145% and the matched S/H's
0.201%. Each attempt was a scratch copy of the ff_hot run on the earlier cut
with the drain switch on g, which read 0.148% (matched fall), and each
changed one thing:

=================================================  ===============
Change                                             matched fall
=================================================  ===============
none (earlier cut)                                 0.148%
bootstrap PMOS back to l=0.15                      0.151%
XSH back to l=0.15                                 0.147%
switch bulks back to VSS                           0.144%
bootstrap capacitors back to 7 x 7 um              0.115%
gate switch and dummy twice as wide (matched)      0.203%
the same with larger bootstrap capacitors          0.167%
=================================================  ===============

On the final cut, removing the dn capacitor left 0.201%. The fall depends
on the boost and on the gate switch's charge, not on the PMOS leakage, so
the history of the opening, not settling alone, takes the error past the
limit. A larger boost helps the fall but adds to the first-track stress.
The S/H netlist was therefore not merged. The next step is a gate switch opening that does not depend on the boost or the
track length at ff_hot.

The other rows were run on commit fb919e4, which differs from 37039b5 in
comments only (``signoff sim``, schematic), and compare with the figures
before as follows.

=======================  ==========  ==========  ==========================================
Row                      Corner      Figure      Before
=======================  ==========  ==========  ==========================================
static_codes             tt          0 LSB       0 LSB, not rerun here
powerdown_budget         ff_hot      0.144 uA    0.31 uA, not rerun here
powerdown_budget         ss_cold     0.403 uA    not rerun
wake_time                ss_cold     8.4068 us   not rerun
wake_time                ff_hot      no figure   8.4068 us (commit 0c5d05f, rerun here)
=======================  ==========  ==========  ==========================================

Wake at ff_hot reads 118 for ideal 120 in all three valid codes from
9.4069 us on, so the bench gives no wake time. The same bench on commit
0c5d05f reads 120 there. The S/H's error at ff_hot, which sh_tracking shows,
reaches the codes, so wake at ff_hot stays open with sh_tracking.
``slice_op`` and ``stage_swing`` instantiate the S/H and still need the new
port, tied low. With it tied low in a local copy of ``slice_op``,
slice_saturation lists 0 devices at tt with a smallest margin of 117.8 mV
(117.7 mV in section 2.13), and ``comparator`` gives 0 wrong decisions at tt
at both supplies (commit fb919e4). ss_cold and ff_hot were not run.

At the ss_hot crossing (ss, 85 C, 1.62 V) sh_tracking reads 0.110%, the
matched S/H's fall, against 0.1227% on the older netlist, and sh_stress reads
1.795 V (``signoff sim`` on the crossings configuration, schematic, commit
5a22182).

3 Tools
=======

3.1 numpy and signoff
---------------------

A pip install that pinned numpy 2.2.6 removed numpy 2.4.6 from
``/opt/eda/lib/python3.11/site-packages``, which python3 sees through a
``.pth`` file and which signoff imports. signoff then stopped at start-up.
numpy 2.4.6 was reinstalled there, and requirements.txt pins the same
version so that pip leaves it alone.

3.2 signoff sim on a bench with sample rows
-------------------------------------------

``signoff sim`` on the model bench, whose rows carry samples = 40, ran all 40
samples on every core of the machine at once and loaded it to 21 while other
runs were under way. ``--samples 0`` runs the nominal case alone, and
``-j N`` limits the cores. In the nominal run of a command bench
SIGNOFF_SEED is set but empty.

3.3 Runs outside signoff
------------------------

A copy of a bench's run.sp run by hand with ngspice in its own folder gave
the small S/H 0.1048% in sh_tracking where signoff's run of the same deck
gave 0.0791%, because signoff's start-up file (ngbehavior and the other
settings in the output folder's spice/.spiceinit) was not read. A copy of
that file beside the deck gives signoff's figure.
