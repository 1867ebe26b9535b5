Design notes
============

Each design failure met on the way, with its cause and its fix. Every figure
comes from a schematic simulation at the corner named, unless the note says
that it comes from the extracted core. A note that names no
run took its figures from the block's own test decks while the block was
designed, which CI does not rerun.

Reference
---------

Start-up leg gated by vbg
~~~~~~~~~~~~~~~~~~~~~~~~~

The first start-up leg was a single NMOS from the PMOS mirror gate of the beta multiplier into its NMOS diode, with its gate on vbg, so that it needed no static current. At ss and 0 C it stopped conducting once vbn passed about 0.5 V, which left the multiplier in a sub-microampere state that regenerated only slowly. The 10 us supply ramp then settled 14.5 us after its end, and a restart after power-down took 22 us. The leg was replaced by a node that three long PMOS devices (gate on vbg) pull up and a copy of the bias diode pulls down, and that node drives an NMOS which pulls the mirror gate low. It keeps kicking until the bias carries about a quarter of its final current, and it costs 0.13 uA at tt after start. One long pull-up alone draws 0.40 uA at tt and 0.67 uA at ff, which is why three are placed in series.

Impact ionization in the cascodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 2 um cascodes the copy delivered 0.86% more than the current in the resistor at ss and 0 C, and 1.08% at 3.6 V. The copy's cascode sees about 0.4 V more drain-source voltage than the output cascode. The extra current appeared at its drain terminal but not in its channel current, and did not change with the junction areas set to zero, which points to the impact-ionization current of the 2 um model. The cascodes were lengthened to 8 um, and the copy now follows the resistor current within 0.01% at tt, ss, ff, sf and fs and at both supply ends, with ``iref`` anywhere from 0.8 V to 1.4 V.

ref_ok with VCCD up before VDD
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A single inverter on vccd reads a missing VDD as a low input and drives its output high, so with VCCD up first ``ref_ok`` would rise before the reference exists. The VDD-domain decision is therefore taken through two inverters on vccd, so that a node at 0 V gives ``ref_ok`` low. While the bias is down the comparator has no tail current and its output floats, so an NMOS with its gate on vbg holds the decision node at vbn, which is near 0 V until the bias runs.

Measures that find no event
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff`` voids a run when a measure fails and a later line uses its result, and a 1% band that the current never leaves from above gives no crossing. The start-up and power-down benches take settling from whole vectors instead (the last sample outside the band), and the loop bench sets impossible values before its measures and prints only the figures whose measures replaced them.

Kit parameter names
~~~~~~~~~~~~~~~~~~~

In a scratch deck a ``.param`` named ``rs`` made the kit's MOS models fail to evaluate (undefined ``swx_nrds``), and one named ``ln`` clashed with the logarithm function. Bench parameters use whole words such as ``ramp``.

Output core and comparator
--------------------------

Trim gate slewing after VDD
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With VCCD up first, VDD ramped from 10 to 20 us and ``rst_n`` released at
20 us, the calibration part of the full loop at ss ended on code 48, where its
DC currents give 33 (``make listed``, run ``order_vccd_first_ss``, extracted
core). ``ref_ok`` rose at 20 us with ``iref``, but ``trim_ngate`` was still at
0.84 V at 32 us and reached its final 1.025 V only after about 55 us. The trim
diode's gate carries the gates of all 240 trim units, about 7 pF, and its only
charging current is the 0.2 uA copy, so it slews for about 35 us at ss and
every early decision saw a weak source. Together or with VDD first, the same
runs ended on the DC code, because VDD had been up for 20 us or more before
the first window.

``ample_steer`` now ties ``trim_ngate`` to ``iref`` through a switch that is
closed until the reference's own ``ref_ok`` (``ref_okh`` on the VDD side) rises.
The two gates differ by about 25 mV at ss, which the diode settles within a
few microseconds of the ten-cycle wait. The same run then ended on code 33.
Start-up at tt rose from 0.135 us to 0.665 us with the extra gate on ``iref``
(``signoff sim signoff/ample.toml startup loop --corner tt``), and the phase
margin stayed at 71.7 degrees because the switch is open once the reference is
up.

Copy width across a model bin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 7.2 um mirror unit the fixed copy (0.92 of the unit width, 6.62 um) fell into the 5 to 7 um bin of the thick-oxide NMOS model while the diode and the segments stayed in the 7 to 15 um bin. The copy then delivered 0.2% less than its width ratio at tt. The unit was widened to 7.8 um (L 8.1 um), so the copy is 7.18 um wide and every device of the ratio uses the same bin.

Trim unit current
~~~~~~~~~~~~~~~~~

The first trim reference gave 14.0 nA units instead of 12.5 nA. The 0.2 uA PMOS copy that feeds the trim diode sits at 2.3 V drain-source voltage against 1.35 V on its own diode, and delivered 11% more than its width ratio. Its width was cut from 2 um to 1.75 um. The step is now 0.25 %FS within a few percent at tt, ss and ff.

Cascode bias start-up
~~~~~~~~~~~~~~~~~~~~~

The NMOS cascode bias is not fed from the source mirror gate. The diode, the copy and the PMOS diode all sit under cascodes, so a bias derived from ``src_gate`` could rest at zero with every cascode off. The NMOS replica takes its 1 uA from the trim PMOS reference instead, which is fed by an uncascoded copy of ``iref`` and conducts whenever ``iref`` rises.

Segment turn-on kick
~~~~~~~~~~~~~~~~~~~~

An off segment leaves its mirror devices in deep triode with the drain at the rail. When the cascode gate is released, the drain rises and the channel charge change lifts the shared mirror gate by about 80 mV. The current overshoots to about twice its value and reaches 95% within 0.85 to 0.95 us at tt, ss and ff, because the diode recovers a rising gate quickly. A decoupling capacitor on the gate would lower the step but slow the recovery by the same factor, so none is placed. The sink turning off pushes ``iref`` down in the same way, which the source path sees through the copy for about 1 us.

Comparator kickback
~~~~~~~~~~~~~~~~~~~

With the input pair driven straight from ``out`` and ``vmid``, the channel charge of the input pair at the strobe pulled ``out`` down by about 18 mV before the latch resolved, while the stiff ``vmid`` did not move. The comparator then needed ``out`` more than 20 mV above ``vmid`` to flip. Each input now passes through 50 kOhm of res_high_po onto 1 pF of MIM, so both gates see the same charge on the same capacitance and the kick stays common mode. The offset at tt, ss and ff without mismatch is 0.2 mV.

Comparator decisions and reltol
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ngspice's default ``reltol`` of 1e-3 the latch decided at random for inputs below about 12 mV. With 1e-4 the transition was clean within the 0.4 mV steps of the first offset ramp. The sign-off configuration no longer sets ``reltol``. The offset deck holds its step to 2 ns instead, which resolves its 2.5 mV steps at the default ``reltol`` (see "Offset ramp"), and in the loop benches 12 mV is under 0.1 LSB at the integrator.

Metastable start of the hold latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The operating point can leave the set-reset latch half way, and ``comp`` then resolves high at the start of the transient. An offset measurement that takes the first rising edge of ``comp`` reports the ramp start. The measurement must ignore the first strobe (``td=2u``).

Untrimmed sigma
~~~~~~~~~~~~~~~

An early run of thirty mismatch samples at tt, before the core was finished, gave an untrimmed mismatch of 0.45 %FS mean and 1.18 %FS sigma, against 0.87 %FS expected from the threshold sigma and gm/Id of the copy (174 um2) and the PMOS diode (270 um2). Mismatch on the PMOS diode alone gave 0.89 %FS over 20 samples, against 0.59 %FS expected. The limit is 1.5 %FS. The sign-off run of CI on the finished core, with its own thirty seeds, gives 0.054 %FS mean and 0.703 %FS sigma at tt.

Untrimmed sigma of the two views
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit gives each thick-oxide MOS a threshold deviate with a sigma of
8.2 mV um (NMOS) or 12 mV um (PMOS) over the square root of its gate area,
and no mismatch of the current factor. The untrimmed mismatch at code 32 is
then the root sum of squares of the terms below, each the threshold sigma of
the group's total gate area times its gm/Id at the operating point of tt
(9.59 /V for the NMOS unit of W = 7.8 um and L = 8.1 um at 1.667 uA, 8.01 /V
for the PMOS unit of W = 12 um and L = 7.5 um).

==========================  ==============  ============  ==========
Group                       Gate area, um2  Vth sigma mV  %FS
==========================  ==============  ============  ==========
NMOS copy into the source   174.5           0.621         0.595
sink segments               4738.5          0.119         0.114
PMOS source diode           270             0.730         0.585
source segments             6750            0.146         0.117
root sum of squares                                       0.850
==========================  ==============  ============  ==========

At code 32 the trim units carry about 8% of the source diode's input, and the
trim step spreads with a sigma of about 2.5% at tt on the CI seeds (see
"Trim step spread"), which adds about 0.20 %FS in quadrature. The hand figure
of the untrimmed sigma is therefore about 0.87 %FS. The extracted core draws one deviate for each of its
860 devices, dummies included, and its units carry the schematic's sizes, so
it follows the same area law.

``make sigma-views`` ran 100 samples of each view at tt (seeds 1 to 100,
commit 59ca7f2, extracted core and ``--schematic``, the other cells from
their schematics in both):

=========  ==============  ================  ===============================
View       Sigma, 1 to 30  Sigma, 31 to 100  100 samples: mean, sigma (95%)
=========  ==============  ================  ===============================
extracted  0.838 %FS       0.977 %FS         -0.259, 0.933 (0.803 to 1.063)
schematic  0.618 %FS       0.950 %FS         -0.057, 0.863 (0.743 to 0.983)
=========  ==============  ================  ===============================

The hand figure of 0.87 %FS lies inside both intervals, so on 100 samples
it supports both views, and they agree within their sampling error. On seeds
1 to 30, the seeds of CI, the extracted core gives 36% more sigma than the
schematic, as in CI, while on seeds 31 to 100 the two differ by 3%. The gap
comes from the draws. The kit draws each device's deviate in the order of the
flattened netlist, and extraction lists the core's devices in another order
and adds its dummies, so a seed gives the two views different deviates. The
schematic's first 30 draws are narrow: 0.618 %FS lies 29% below the hand
figure, against a 95% interval of about 26% either side for a sigma of 30
samples. The widest sample of the extracted core, seed 87 at -3.80 %FS, lies
4.1 sigma out, and without it the sigma is 0.866 %FS.

Edge charge
~~~~~~~~~~~

The model bench's pulse at code 32 left 2.54 pC of anodic charge in the
cathodic phase and 0.04 pC in the anodic phase beyond the DC currents times the
phase widths, a net 2.58 pC a pulse (``signoff sim signoff/ample.toml model
--corner tt`` at 2680d28, extracted core). The electrode switch is not the
cause. With ``MEN`` and ``MEP`` replaced by an ideal 150 ohm switch, the net
charge moved by 0.06 pC (the bench's pulse deck from that run folder, cut after
its first pulse and run alone in ngspice, as every figure in this note that
names no other run).

Most of each phase's figure comes from the electrode voltage and cancels
between the phases. As a phase starts, ``out`` steps from VMID to the electrode
voltage and the 9.5 pF on ``out`` takes its charge from the phase current, so
the cathodic phase falls 1.0 pC short in its first 200 ns. Each current then
runs with ``out`` 0.1 to 0.2 V from VMID, where its output resistance gives
less current than at VMID (0.037 uA less in the sink, 1.8 pC over 50 us). Both effects push
the cathodic phase anodic and the anodic phase cathodic, and differ between the
phases mainly through the 62 mV that the cathodic phase leaves on the 100 nF.

The net charge came from the source's cascode bias. The source segments turn
on two cycles before the anodic phase, and their cascode gates then fall from
VDD onto ``src_bias`` and lift it from 1.77 V to 2.01 V. The bias replica sinks
only 1 uA from its 4 pF, so ``src_bias`` was still 80 mV high as the phase
started and settled over the next few microseconds, and the source ran about
0.8 uA above its DC current in the first 0.5 us. With the source segments
turned on eight cycles before the phase instead, the anodic phase lost 1.76 pC.
The sink's bias steps down 140 mV in the same way, but its replica brings it
back to within 6 mV in the two cycles, which leaves about 0.2 pC of extra
cathodic charge.

``ample_steer`` now has a PMOS of W = 45 um and L = 0.5 um on ``src_bias`` for
each 5 units of a source segment, with its source and drain on that segment's
``src_enb``. Its channel forms while the segment is off, and it hands back
about the charge of the cascode gates when ``src_enb`` falls. On the pulse
deck at ``pw`` 5, W = 30 um still let ``src_bias`` rise by 57 mV and left
about a quarter of the excess charge, and 45 um leaves ``src_bias`` 8 mV low
at the phase start. The devices are the last of the table, so the devices
before them keep their mismatch draws at a given seed, while the comparator
and the level shifters, which follow ``ample_steer`` in the netlist, are drawn
again. The sink's bias is left as it is, because the same cure there would
add its 0.2 pC to the net charge.

The model bench with the devices (915e050) and without them (2680d28), from
``signoff sim signoff/ample.toml model --corner`` at each corner (extracted
core, the other cells from their schematics):

==================================  ======  ======  ======
Figure                              tt      ss      ff
==================================  ======  ======  ======
``edge_charge_sink_pc``             2.539   2.250   2.741
``edge_charge_source_pc``, before   0.041   0.373   -0.100
``edge_charge_source_pc``           -1.762  -1.540  -2.024
``edge_charge_pc``, before          2.580   2.622   2.641
``edge_charge_pc``                  0.777   0.710   0.716
``phase_charge_error_pc``           1.722   1.768   1.723
``code_error_lsb``                  0       1       0
``offset_mv``, before               21.71   20.91   18.26
``offset_mv``                       19.90   18.99   19.20
==================================  ======  ======  ======

These runs came before the mend of "Supplies of the model bench's loop", so
their loop at ss ran at the typical supplies and its code error of 1 is that
fault's. Project row ``edge_charge`` now holds the net charge within 1 pC
either way at every corner.

The compliance rows gave 0.333, 0.389 and 0.284 % (sink) and 0.156, 0.350 and
0.128 % (source) at tt, ss and ff, the same as before. The settling rows gave
0.0234, 0.0251 and 0.0214 us (sink) and 0.0146, 0.0133 and 0.0139 us (source)
against 3 us, the source's figure up to 2 ns longer than before (``signoff sim
signoff/ample.toml compliance`` and ``settle`` at each corner, 915e050,
extracted core). The full loop at tt ended on code 32 with a pulse mismatch of
0.0634 %FS, against 0.0926 %FS in the CI run of 64251e7, and both seeds of the
calibration loop ended on their DC code 33 (``signoff sim signoff/ample.toml
sim --corner tt`` and ``cal_loop --corner tt``, 915e050, extracted core).

In the CI run of 671e6d9, with the longer trim reference as well, the net
edge charge was 0.56, 0.41 and 0.61 pC at tt, ss and ff (project row
``edge_charge``), and the electrode offset 15.9, 17.2 and 24.3 mV (model
bench, parameters from the extracted core). The offset
at ff misses its stretch limit because the balance there moved to 32.49, half
a code from the model's code (model documentation, "Results").

Trim step spread
~~~~~~~~~~~~~~~~

The trim unit current is a copy of ``iref``. ``MTA0`` and ``MTA1`` copy it
from the sink diode's gate, ``MTP`` and ``MTQ`` mirror it into the trim diode,
and the 63 output units add to the source diode's current. The step in %FS of
the nominal 125 uA therefore follows every mismatch on that path and every
mismatch that moves ``iref`` itself. On the 30 seeds of CI the step spread by
about 5% either side of its mean, a sigma of 2.5% at tt, which left 0.002 %FS
of margin at ss (see "Trim step at the fast corner").

The table compares a hand estimate of each group's share of the step sigma
with the sigma of the same 30 seeds when every other device's mismatch is
suppressed (``python3 scripts/trim_spread.py DECK --keep GROUP --seeds 1-30``
on the cal bench's current deck of commit 2680d28, tt, extracted core). The
estimate is gm/Id times the threshold sigma, from the kit's 8.2 mV um (NMOS)
and 12 mV um (PMOS) a device and gm/Id at the operating point of tt.

==============================  ======================  =====  ========  =========
Group                           Devices (W/L in um)     gm/Id  hand (%)  30 seeds
==============================  ======================  =====  ========  =========
``MTA0``, ``MTA1``              2 x 4.407/8.1, series   9.5    0.92      0.91
``MTP``                         4/20                    5.5    0.73      0.86
``MTQ``                         1.70/20                 4.9    1.01      1.08
trim diode                      48 x 0.5/20             8      0.30      0.37
trim units, mean of 63          189 x 0.5/20            8      0.15      0.23
reference output copy           4 x 10/4 PMOS           8.3    1.58      1.28
rest of the reference           35 devices                     0.21      0.28
sink diode and copies           3 x 7.8/8.1             9.5    0.57      0.53
source mirror                   78 x 12/7.5                    0.55      0.35
all                                                            2.38      2.52
==============================  ======================  =====  ========  =========

The hand figure of the reference is its input pair's offset alone, that of the
source mirror is its table's 0.55% ratio sigma, and "all" is the root sum of
squares. The trim reference gives 43% of the variance and the reference's
output copy (``M1`` and ``M2`` of ``ample_iref`` against ``M6`` and ``M7`` of
``ample_erramp``) another 26%. The runs confirm the trace to ``MTA0``,
``MTA1``, ``MTP`` and ``MTQ``, while the trim diode gives only 2% of the
variance, and the reference's output copy, which that trace left out, a
quarter. ``MTP`` and
``MTQ`` sit at the kit's longest gate, 20 um, in strong inversion (Vdsat
0.3 V), where the current mismatch falls with gate length and current but not
with width. The trim diode fixes ``MTQ`` at 0.2 uA, and ``MRNS`` takes the
NMOS cascode bias from ``trim_pgate`` at the width ratio to ``MTP``, so the
PMOS pair stays as it was.

``MTA0`` and ``MTA1`` now use the longest gate, 20 um each, at W = 10.33 um.
Their share falls to 0.38% on the 30 seeds (``--keep mta``), as the hand
estimate gives. Because the kit shifts the threshold of a long device less at
the process corners (the corner term is scaled by 0.9 + 0.8 um/L), the copy
now gives more current at ss and less at ff. Without mismatch the step moved from 0.2188, 0.2467 and 0.2827 %FS to
0.2240, 0.2444 and 0.2718 %FS at ss, tt and ff (``--keep none``). This
narrowing holds where the MOS and poly corners move together, as in the
sign-off corners. The cal bench on seeds 1 to 60
(``signoff sim signoff/ample.toml cal --corner C --samples 60 -j 2``, commit
b943223, extracted core) gives the following step figures, against the same
seeds before the change (``scripts/trim_spread.py --keep all`` on the current
deck of 2680d28, which matches CI's figures of 64251e7 on seeds 1 to 30).

======  ======  ==============================  ==============================
Corner  Seeds   Before: min, max, mean, sigma   After: min, max, mean, sigma
======  ======  ==============================  ==============================
ss      1-30    0.2018 0.2293 0.2185 0.00602    0.2102 0.2367 0.2239 0.00565
ss      31-60   0.2062 0.2293 0.2201 0.00522    0.2103 0.2330 0.2248 0.00490
tt      1-30    0.2292 0.2575 0.2465 0.00622    0.2306 0.2573 0.2444 0.00572
tt      31-60   0.2337 0.2575 0.2480 0.00538    0.2306 0.2536 0.2453 0.00496
ff      1-30    0.2650 0.2936 0.2824 0.00632    0.2581 0.2845 0.2718 0.00572
ff      31-60   0.2694 0.2935 0.2840 0.00546    0.2580 0.2810 0.2727 0.00496
======  ======  ==============================  ==============================

The worst samples, 0.2102 at ss and 0.2845 at ff, keep 2% of margin to
0.206 and 0.291 %FS. The sigma fell by only 6 to 9%, not by half, because the
reference output copy and the PMOS pair remain. With the mismatch of the
reference output copy divided by four, as four-fold width and length at the
same density would give, the tt sigma of seeds 1 to 30 would be 1.81%
(``--shrink iref_copy=4``) instead of 2.34%, and with that of ``MTP`` and
``MTQ`` halved as well 1.26% (``--shrink mtp=2 --shrink mtq=2``). These
figures and the share of ``MTA0`` and ``MTA1`` come from the current deck of
sample 1 of the cal bench (``signoff sim signoff/ample.toml cal --corner tt
--samples 2``, commit 59ca7f2, extracted core). Halving ``MTQ``'s mismatch
needs four times its current, so a trim diode four times stronger against
its units in the drawn core.

The other figures of the cal bench stayed in their rows. On seeds 1 to 60 the
residual after trim reached at most 0.1112, 0.1264 and 0.1360 %FS, the
smallest step 0.7104, 0.7904 and 0.8960 LSB and the smallest reach 6.514,
7.146 and 7.998 %FS at ss, tt and ff. The untrimmed mismatch had a mean of
-0.186, -0.218 and -0.296 %FS and a sigma of 0.810, 0.819 and 0.817 %FS. The
trim reference's larger gates put about 1 pF more on ``iref``. The
calibration loop at tt (``signoff sim signoff/ample.toml cal_loop --corner
tt -j 2``) ended on the DC code 33 at both loop seeds (balance 33.08 and
33.12, residual 0.018 and 0.033 %FS), and the full loop at ss (``signoff sim
signoff/ample.toml sim --corner ss -j 1``) calibrated to code 32 in 54.5 us and
left 0.051 %FS between the phases, with 112.2 uA of sink current. Both runs
are of commit b943223 on the extracted core.

Three more changes on this path followed, one at a time. Each was judged
first at tt with ``python3 scripts/trim_spread.py DECK --keep all --seeds
1-30`` on the current deck of sample 1 of the changed circuit (``signoff sim
signoff/ample.toml cal --corner tt --samples 2``), then with the cal bench on
seeds 1 to 30 at ss and ff (``signoff sim signoff/ample.toml cal --corner C
--samples 30 -j 3``, ``-j 2`` for the last), where the worst samples sit.
Every run is on the extracted core. All three narrowed the step. The first
two were kept, and the third was taken out again for its cost in phase
margin (below).

``MTP``, ``MTQ`` and ``MRNS`` each became two L = 20 um devices in series
(commit 5f67282), which doubles the gate length at the same current. The
drain halves ``MTP1``, ``MTQ1`` and ``MRNS1`` are listed last in
``ample_steer``, so the kit draws every other device's mismatch as before. At
the old widths the pair in series copied 5% less current into the trim diode
and the step fell to 0.2315 %FS at tt, so the copy was widened from 1.70 to
1.81 um. ``MRNS0`` and ``MRNS1`` at W = 9.9 um keep ``snk_bias`` at 1.370 V
at tt, where 10 um gave 1.373 V. The shares of ``MTP`` and ``MTQ`` fell from
0.86% and 1.09% to 0.40% and 0.54%.

The copy and the diode then went to four times the current at the same
``MTQ`` current (commit 59b8a54). ``MTA0`` and ``MTA1`` are 41.32 um wide and
the diode halves 16.35 um, so 1.6 uA flows in that branch instead of 0.4 uA,
and ``MTQ`` still carries 0.195 uA. A diode of 16 um lowered ``trim_pgate``
by 6 mV, because the wider device has a lower threshold, and raised the step
and the cascode replica current by 2%. The shares of the copy and the diode
fell to 0.20% each. The change adds 1.2 uA to the supply current and four
times the copy's gate area to ``iref``.

Last, ``M1`` and ``M2`` of ``ample_iref`` and ``M6`` and ``M7`` of
``ample_erramp`` went from W/L = 10/4 to 20/8 um, four times the area at the
same ratio (commit 54f8f79). The share of the reference output copy fell from
1.26% to 0.62%.

The step figures of each design are given below. The tt figures come from
``trim_spread.py``, whose sigma is taken over the population of the 30 seeds,
and those at ss and ff from the cal bench, whose sigma is that of a sample.
The relative sigma is the sigma over the mean. Commit 59ca7f2 has the circuit
of b943223, and the cal bench was not run on 30 samples at tt.

=======  ======  ==============================  ==============
Commit   Corner  Step: min, max, mean, sigma     Sigma/mean (%)
=======  ======  ==============================  ==============
59ca7f2  tt      0.2306 0.2572 0.2444 0.00572    2.34
5f67282  tt      0.2316 0.2530 0.2445 0.00501    2.05
59b8a54  tt      0.2336 0.2523 0.2449 0.00460    1.88
54f8f79  tt      0.2368 0.2514 0.2447 0.00339    1.39
b943223  ss      0.2102 0.2367 0.2239 0.00565    2.52
5f67282  ss      0.2100 0.2311 0.2227 0.00501    2.25
59b8a54  ss      0.2143 0.2327 0.2253 0.00462    2.05
54f8f79  ss      0.2172 0.2318 0.2251 0.00343    1.52
b943223  ff      0.2581 0.2845 0.2718 0.00572    2.10
5f67282  ff      0.2610 0.2825 0.2739 0.00511    1.87
59b8a54  ff      0.2601 0.2786 0.2714 0.00468    1.72
54f8f79  ff      0.2634 0.2778 0.2713 0.00343    1.26
=======  ======  ==============================  ==============

The other figures of the same cal bench runs stayed in their rows.

=======  ======  ==============  =============  ===========  =================
Commit   Corner  Residual (%FS)  Smallest step  Reach (%FS)  Untrimmed mean,
                 at most         (LSB)          least        sigma (%FS)
=======  ======  ==============  =============  ===========  =================
5f67282  ss      0.1168          0.7104         6.506        -0.264 0.802
59b8a54  ss      0.1104          0.7264         6.618        -0.182 0.795
54f8f79  ss      0.1168          0.7360         6.718        -0.182 0.798
5f67282  ff      0.1344          0.9088         8.090        -0.268 0.810
59b8a54  ff      0.1344          0.9088         8.038        -0.346 0.803
54f8f79  ff      0.1312          0.9184         8.142        -0.346 0.805
=======  ======  ==============  =============  ===========  =================

The larger reference output copy moved the reference's own rows, which stay
met (``signoff sim signoff/ample.toml loop startup --corner tt``, then ss and
ff, schematic reference, on commit 59b8a54 and on 54f8f79). The phase margin
fell by 7.8 to 9.3 degrees and the unity-gain frequency by 8 to 12%, because
the four devices put four times their gate capacitance on ``vgp``. The
start-up after a 10 us ramp slowed by 1.2 us at each corner, and that after a
1 ms ramp stayed at 0 us. The start-up at tt was 0.915 us on commit bac5945
and 1.345 us on 5f67282 (``signoff sim signoff/ample.toml startup --corner
tt``), so each of the three changes slowed it.

======  ===================  ===================  =====================
Corner  Phase margin before  Phase margin after   10 us start-up before,
        (deg)                (deg)                after (us)
======  ===================  ===================  =====================
tt      71.71                63.27                1.495 2.675
ss      73.09                65.33                2.895 4.145
ff      69.33                60.03                0.085 1.265
======  ===================  ===================  =====================

A phase margin of 5 degrees over its limit at ff, against 14 before, is too
thin a price for 0.003 %FS more room at the ss limit of the step. The
reference output copy therefore went back to W/L = 10/4 um (commit e6f91d2),
and the design keeps the first two changes.

The full loop at tt on commit 54f8f79 (``signoff sim signoff/ample.toml sim
--corner tt -j 1``) gave 125.09 uA of sink current, as in the datasheet
(125.1 uA), calibrated to code 32 in 54.5 us and left 0.014 %FS between the
phases. The full loop at ss and ff was not run. The cal bench's mean sink
current over seeds 1 to 30 moved with the larger copy from 112.46 to
112.38 uA at ss and from 142.54 to 142.46 uA at ff, far inside the amplitude
row.

Two more benches ran at tt on the circuit of 54f8f79. The
calibration loop (``signoff sim signoff/ample.toml cal_loop --corner tt -j
2``) again picked seeds 7 and 8, now at a balance of 33.12 and 33.35, and
both loops ended on the DC code 33 with 0.029 and 0.090 %FS left. The settling
bench (``signoff sim signoff/ample.toml settle --corner tt``) gave 0.0229 us
for the sink and 0.0146 us for the source. Neither was run at ss or ff, and
the overhead, power-down, compliance and model benches were not run.

The design that is kept (commit e6f91d2) gives these steps on the cal bench
at seeds 1 to 60 (``signoff sim signoff/ample.toml cal --corner C --samples
60 -j 2`` at ss, tt and ff, extracted core). Every sigma is that of a sample.

======  ======  ==============================  ==============
Corner  Seeds   Step: min, max, mean, sigma     Sigma/mean (%)
======  ======  ==============================  ==============
ss      1-30    0.2143 0.2327 0.2253 0.00462    2.05
ss      31-60   0.2180 0.2339 0.2254 0.00409    1.81
tt      1-30    0.2336 0.2522 0.2449 0.00468    1.91
tt      31-60   0.2375 0.2535 0.2450 0.00414    1.69
ff      1-30    0.2601 0.2786 0.2714 0.00468    1.73
ff      31-60   0.2641 0.2799 0.2715 0.00414    1.53
======  ======  ==============================  ==============

The worst samples, 0.2143 at ss and 0.2799 at ff, lie 4.0% and 3.8% inside
the limits of 0.2 and 0.3 %FS, and so inside 0.206 and 0.291 %FS. The same
runs gave a residual after trim of at most 0.1104, 0.1288 and 0.1360 %FS, a
smallest step of 0.7264, 0.8000 and 0.9088 LSB, a least reach of 6.618, 7.218
and 8.038 %FS, and an untrimmed mean of -0.155, -0.216 and -0.320 %FS with a
sigma of 0.786, 0.794 and 0.793 %FS at ss, tt and ff.

On seeds 1 to 30 the step's sigma in the design of 2680d28 was about 2.8,
2.5 and 2.2% of its mean at ss, tt and ff (first table). The kept design
reaches 2.05, 1.91 and 1.73%, about a quarter less at every corner, and with
the larger reference output copy it reached 1.52, 1.41 and 1.26%, about 45%
less. Halving, to about 1.4, 1.25 and 1.1%, was not reached.
With that copy the remaining shares at tt (``--keep GROUP`` on the deck of
54f8f79) are the reference output copy 0.62%, ``MTQ`` 0.54%, the sink diode
and its copies 0.52%, the trim diode 0.37%, the source mirror 0.35%, the rest
of the reference 0.28%, the trim units 0.23%, and ``MTP`` and the copy
``MTA0`` and ``MTA1`` 0.20% each. Their root sum of squares is 1.19%, against
1.39% with every device's mismatch, because on 30 seeds the groups' draws are not quite
independent. The sink diode, the trim diode, the units and the source mirror
are drawn in the core and give 0.76% of that root sum, so the steering and the
reference alone leave at least that much.

Level shifter and controller
----------------------------

Level shifter power-up state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A plain cross-coupled shifter has both pull-downs off while vccd is at 0, so
its state after a vdd ramp depends on which latch node the PMOS pair charges
first. With 30 fF added from vdd to the true latch node and from the complement
node to vss, it came up with ``out`` high at ss on a 1 ms ramp and stayed high
until vccd arrived. A small clamp latch on vdd now holds the true latch node
low until vccd is up. Its set side is strong and coupled to vdd, its reset side
is weak and loaded by a MIM capacitor, so it starts set on a 10 us or a 1 ms
ramp. The NMOS gated by vccd flips it once vccd is up, after which no path
conducts. The clamp is latched, so a vccd drop while vdd stays up leaves the
outputs in their last state.

Level shifter leakage
~~~~~~~~~~~~~~~~~~~~~

An off nfet_g5v0d10v5 with 3.6 V on its drain leaks 138 pA per um of width at L
= 0.5 um in ff at 70 C, and 6.6 pA per um at L = 1 um. Every NMOS that sees vdd
on its drain uses L = 1 um, which keeps a shifter under 0.1 nA from vdd in
either state.

Outputs on both clock edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The calibration applies the decision on the falling edge of cycle 1 and opens
the integrator reset on the rising edge of cycle 3, and the rounding step
changes the code on rising edges. ``trim`` and ``int_rst`` therefore change on
both edges, which one flip-flop cannot do. Each bit is the xor of a rising-edge
and a falling-edge flip-flop. Only one of the pair toggles at any edge, so the
output switches once and cleanly. These are the only outputs that pass through
a gate after their flip-flops.

Clock gate wake-up
~~~~~~~~~~~~~~~~~~

``pd_a`` is a flip-flop on the gated clock, so it cannot fall while the clock
is stopped. The clock gate enable is the NAND of ``pd_a`` and the raw ``pd``
input, which opens the gate as soon as ``pd`` falls. The synchronised ``pd``
then releases ``pd_a`` two cycles later.

Late stim through the synchroniser
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The logic bench (``make logic``) found four misses on the first RTL. A
``stim`` that rose in the last two cycles of ``busy``, or in the last two
cycles before ``cal_done`` rose, started a pulse once the controller was
ready, although such a ``stim`` must be ignored. The edge reaches the
sequencer two cycles after the synchroniser samples it, and the sequencer
judged it by its state at arrival. The ready state (``cal_done`` and not
``busy``) now passes through a two-stage pipe beside the synchroniser, and an
edge counts only if the controller was ready when the edge was sampled. The
bench then ran all its cases with no miss. The change adds two flip-flops, so
the synthesised netlist has 76.

Synthesis
~~~~~~~~~

Yosys recoded the nine-state sequencer as one-hot and produced 82 flip-flops.
With ``synth -nofsm`` the state stays binary and the netlist had 74, of which
20 hold ``amp``, ``pw`` and ``ipg`` for the pulse.

d_cosim bit order
~~~~~~~~~~~~~~~~~

The first node in a d_cosim port list maps to the leftmost bit of the Verilog
vector. The wrapper declares its vectors with ascending ranges, so the node
position and the bit index are the same.

Gate-level run time
~~~~~~~~~~~~~~~~~~~

Plain ngspice spent 450 s expanding the 4,000 kit transistors of the gate-level
controller and 12 s simulating 0.6 us. With ``ng_nomodcheck``, ``norefvalue``
and ``ngbehavior=hsa`` set in ``.spiceinit`` the expansion takes 13 s.

Gate-level accuracy
~~~~~~~~~~~~~~~~~~~

At the default ``reltol`` of 1e-3 with a 5 ns maximum step, ngspice took 0.8 ns
steps across the clock edges of the gate-level controller. The reset
synchroniser passed its input through in one edge and the wait counter advanced
by two on some edges, although the same netlist passes the smoke bench in
Icarus. With ``reltol=1e-4`` the count, the start of calibration and the first
strobe fell on the cycles that the RTL gives.

A single ``dlclkp_1`` drove all 74 flip-flops. With ``dlclkp_4`` in its place,
the controller alone at the default ``reltol`` with KLU released the
integrator reset for the first time and strobed twice at 15.5, 19.5 and
25.5 us, the same times as with ``dlclkp_1`` at 1e-4, and the run was 3.6
times faster. With ``dlclkp_1`` at the default ``reltol`` the controller never
started. The stronger gate was kept, but it did not cure the gate-level runs
(see the overhead bench below).

Hold at the inputs in the stock flow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first routed controller (``make flow``) failed hold by 0.059 ns at the
slow corner, on the path from the ``stim`` input into its synchroniser. Once
the clock port had a driving cell, the clock tree took about 1.2 ns at the
slow corner, more than the 1 ns minimum input delay. With the driving cell on
``clk`` in the constraints that the flow repairs with, the flow adds delay
buffers on the input paths, and hold is met at both corners.

Hold uncertainty
~~~~~~~~~~~~~~~~

A clock uncertainty of 0.25 ns for hold as well as setup made the flow place
92 delay cells. Hold launches and captures on the same edge, so the jitter
drops out of it, and the hold uncertainty was cut to 0.05 ns. The flow then
placed 45, and the Liberty leakage at ff_100C_1v95 fell from 3.64 uA to
3.40 uA.

System and benches
------------------

Sign-off run time
~~~~~~~~~~~~~~~~~

The table gives each bench's time in CI runs of ``make test`` on a clean
clone, on eight cores, as ``scripts/bench_times.py`` reads it from the run
folder. Run minutes add up every run of the bench, the longest is its longest
single run, and wall minutes go from the start of its first run to the end of
its last. The CI run of f323ebd is the last before the cuts of the notes
that follow (101 minutes for ``.ci/run``); the runs before it are in the
history of this file. The CI run of 64251e7 was the last of the earlier
design, and that of 671e6d9, with the mended model bench, the seed pick of
the calibration loop, the edge charge cancelled and the longer trim
reference, is the one that the datasheet and the README give. The last column is each bench's time-out in
``signoff/ample.toml``, at least twice its longest run in these runs and in
the CI run of be2c112, where tt sample 26 of the calibration bench, whose
sweep is solved again from cold, took 7.6 minutes.

==========  ====  =======  =======  =======  =======  =======  =======  =======  =======  =======
Bench       Runs  f323ebd  f323ebd  64251e7  64251e7  64251e7  671e6d9  671e6d9  671e6d9  Time-out
                  run min  wall     run min  longest  wall     run min  longest  wall     min
==========  ====  =======  =======  =======  =======  =======  =======  =======  =======  =======
overhead       1     32.7     32.7     29.1     29.1     29.1     22.6     22.6     22.6       70
sim            3     65.9     23.8     55.7     20.5     20.5     41.6     15.5     15.5       45
powerdown      1      6.6      6.6     12.8     12.8     12.8      9.8      9.8      9.8       30
cal           90    156.7     28.6     67.1      7.1     11.6     52.6      4.7      9.0       20
model          3     62.1     21.5     31.8     11.3     11.3     24.2      8.3      8.3       30
longrun        3     44.1     15.6
compliance     3      3.6      2.2      8.3      3.1      5.9      5.6      2.0      3.8       30
cal_loop       2     16.7     16.7     10.5      5.3      5.3     12.0      6.0      6.1       30
startup        3      7.2      2.6     11.9      4.0      4.5      8.0      2.7      2.9       30
flow           1      2.5      2.5      3.4      3.4      3.4      4.0      4.0      4.0       10
settle         3     14.3      5.2      4.1      1.5      2.2      3.0      1.1      1.6       30
loop           3      0.3      0.3      0.6      0.2      0.4      0.5      0.2      0.5       30
logic          1      0.0      0.0      0.0      0.0      0.0      0.0      0.0      0.0       30
==========  ====  =======  =======  =======  =======  =======  =======  =======  =======  =======

The long run is no longer a CI bench: the model bench prints the long
train's offset from the parameters that it has already made. The calibration
loop ran both seeds in one run until 9b902f3 and now runs one run at each.

In the CI run of 1007845 the spec check took 32.3 minutes, the four planted
faults 9.1 and ``.ci/run`` 42.3. In the CI run of 64251e7 the spec check took
32.7 minutes, the faults 7.9 (the model fault's run of the model bench at tt
7.6) and ``.ci/run`` 41.6, against 61, 39 and 101 minutes in the run of
f323ebd. In the CI run of 671e6d9 the spec check took 26.7 minutes, the
faults 6.7 and ``.ci/run`` 34.2, inside the plan's budget of 45 minutes. Its
overhead run, on the same deck, took 22.6 minutes against 29.1, so that
machine ran about a quarter faster than on the day of 64251e7. The
specification's aim of 30 minutes is missed, and ``signoff/pending`` says so
(``ci_time``). The machine ran slower on the day
of the last two runs: a 60 us piece of the old overhead deck took 0.18 s a
time point against 0.13 s in the run of 1007845, and its sim, powerdown and
model runs took 40 to 55% longer than in that run.

The locked rows now list the longest benches first, and the sign-off command
starts the runs in the order of the rows: the overhead, full-loop, model and
power-down runs start first, then the short benches, then the 90 calibration
samples, and the project's own rows last. The CI run of 9b902f3, on the slow
day, had both calibration-loop seeds in one run of 12.0 minutes that started
26 minutes into the spec check, after the last calibration sample, and the
spec check took 39.9 minutes and ``.ci/run`` 50.1. Row ``cal_loop_code`` then
asked for one run at each seed (``at = {loop_seed = [7, 8]}``), and the two
runs side by side took 5.3 minutes each in the run of 64251e7. The overhead run
and the end of the calibration-loop runs fell within a minute of each other.
Each run now first scans twelve seeds for the two that it uses (see "Seeds of
the calibration-loop row"), which adds about two minutes to each.

Three benches take more than 10 minutes a run. The overhead bench runs the
controller as its 4,000 kit transistors with the extracted core from the
supply ramp through calibration to the end of one pulse, 108 clock cycles
after its clock starts; each half cycle costs about 38 time points (see
"Kit-cell bench run time"), and calibration alone takes 55 cycles by design.
The full-loop bench runs the whole stimulator on transistors with the
co-simulated controller for 375 us: the supply ramp, the 30 us wait before
the reset release, calibration and two full-scale pulses of 50 us phases,
which the rows of the full loop measure (see "Full-loop run time"). The
power-down bench runs the kit-cell controller for 55 us with its clock
running, 12.8 minutes at ff on the slow day against 6.6 in the run of
f323ebd. The model bench took 11.3 minutes on the slow day, most of it in the
calibration on transistors that row ``model_code`` compares with.

Each row's figures in the run of 64251e7 against the run of f323ebd, at tt,
ss and ff (sample rows as the range over the samples of each corner). The
circuit rows come from the extracted core, the model rows from the model
with parameters from the extracted core, and the logic and flow rows from the
RTL and the routed controller:

========================  ===========================  ===========================
Row                       f323ebd                      64251e7
========================  ===========================  ===========================
overhead                  22.59                        22.60 (22.595 cathodic,
                                                       22.590 anodic)
loop_typical              0.0934                       0.0926
mismatch_loop             0.0934, 0.1080, 0.00137      0.0926, 0.1084, 0.00176
amplitude                 125.1, 112.2, 142.2          125.1, 112.2, 142.2
cal_time                  54.5 at each                 54.5 at each
model_code                0, 1, 0                      0, 1, 0
electrode_offset          21.82, 20.9, 18.26           21.71, 20.91, 18.26
powerdown                 38.25 at ff                  38.25 at ff
settle_sink               0.0234, 0.0246, 0.0213       0.0234, 0.0251, 0.0214
settle_source             0.0132, 0.0119, 0.0129       0.0131, 0.0120, 0.0128
phase_margin              71.71, 73.09, 69.34          the same
startup_fast              0.665, 2.025, 0.125          the same
startup_slow              0, 0, 0                      the same
compliance_sink           0.333, 0.389, 0.284          the same
compliance_source         0.156, 0.350, 0.128          the same
trim_monotonic            0.7808 to 0.9728 at tt       0.784 to 0.9728 at tt,
                                                       ss and ff the same
other calibration rows    mismatch, residual, step,    the same to every printed
                          reach, untrimmed mean and    digit
                          sigma
cal_loop_code             0                            0 at each seed
model_phase_charge        1.718, 1.768, 1.729          1.722, 1.768, 1.724
model_sweep               0.5 at each                  the same
logic and flow rows       0 failures, 0 unknown,       the same
                          295.8 and 0.158 ns, 0
========================  ===========================  ===========================

The full loop's mismatch moved with its step settings (see "Full-loop run
time"), the electrode offset and the phase charge with the model's block
decks (see "Model bench run time"), the smallest trim step of one sample at tt by 0.003 LSB
with the sweep's tolerance, and the overhead with its shorter window, each
within the noise that its note gives. ``model_code_typical`` is 0, and every
planted fault was caught in both runs.

Full-loop run time
~~~~~~~~~~~~~~~~~~

The first full-loop bench ran at a ``reltol`` of 1e-4 with a 5 ns maximum
step, and did not finish within the 30 minutes that a sign-off run allows at
the typical corner. With the default ``reltol`` and a 20 ns maximum step the
same deck runs in about 19 minutes in plain ngspice, and the calibration at tt
still ends on code 31, the code that the calibration bench finds for the same
circuit without mismatch. The comparator's own tolerance limit of about 12 mV
at the default ``reltol`` is 0.05 LSB at the integrator.

On a machine with eight runs at once the same deck passed its 30-minute
time-out, and a copy run without one took 2,922 s for 41,984 accepted and
7,034 rejected points. Half of the points lay in the flat parts between clock
edges, where the 20 ns print step was also the largest step. The co-simulated
controller brings XSPICE devices into the deck, and ngspice then lowers
``trtol`` from 7 to 1 unless ``xtrtol`` is set. With ``set xtrtol=7``, KLU
and a 100 ns maximum step the copy took 924 s and 16,290 accepted points, and
gave the two pulses 0.09257 and 0.09253 %FS against 0.09340 and 0.09334 %FS,
with the same code, sink current and calibration time (tt, extracted core). A
250 ns maximum step saved only another 3%. At ss and ff the new deck gave
0.1084 and 0.0018 %FS, 112.16 and 142.22 uA and 54.50 us, where the CI run of
f323ebd printed 0.108 and 0.0014 %FS, 112.2 and 142.2 uA and 54.5 us.

DC sweeps under HSPICE compatibility
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sign-off command runs ngspice with ``ngbehavior=hsa``, which cuts the
netlist expansion of a deck from about 25 s to 2 s. In that mode every point
of a ``dc`` sweep is solved from a cold start. The bias cell and error
amplifier alone took 172 Newton iterations for their operating point and
again 172 for every further point of a sweep of ``vbg`` in 0.1 mV steps, where
without ``hsa`` each further point took about 3. On the calibration current
deck each of the 64 codes fell back to dynamic gmin stepping, about 300
iterations a code, and the deck took 2 to 3.5 minutes of a sample's 3 to 4
(extracted core, eight runs on the machine).

The bench now solves one cold operating point of the same deck at code 0. It
then runs the sweep with nodesets on ``fb``, ``rtop``, ``vbn``, ``vcas`` and
``vgp`` of the reference and on ``iref``, ``src_gate`` and ``trim_ngate``,
and each code converges in about 28 iterations. Nodesets on the bias and
steering nets without the reference's nets gave no gain. Larger sets made
every matrix load slower, because ngspice clears the row of each nodeset
node by a search over all nodes. From the nodesets Newton stopped up to 6 nA
(0.02 LSB) away from the gmin-stepped currents at the default ``reltol``, and
the error grew with the code. The calibration, model and loop benches use the
same function, and the current deck takes about 20 s where it took about
2 minutes.

The sweep first ran at ``reltol`` 1e-6 with device bypass, which gave the
cold sweep's currents on five samples at tt and two each at ss and ff. In the
CI run of 1007845 (extracted core), 9 of the 30 samples at ss stopped with "a
current is not positive". In ss sample 3 Newton from the nodesets missed its tolerance at
codes 48 to 55, fell back to gmin stepping, and ended on a false solution of
-3.43 mA where the cold sweep gives 118.96 uA; without bypass the same codes
ended on 105.7 uA, a positive and wrong current. At ``reltol`` 1e-5 with
bypass no code of any of 14 samples stepped (the 9 that failed, two more at
ss, two at tt and three at ff, from the same run's decks), every current
equalled the cold sweep's to the last printed digit (1 nA), and a deck took
18 to 24 s against 115 to 241 s cold. The bench now runs at 1e-5, and a sweep
in whose log any code shows gmin or source stepping is solved again from cold
at every code (``currents_cold.log``), so a false solution from a stepped code
is never read. In the CI runs of 9b902f3 and 64251e7 every code of the sweep
of tt sample 26 fell back to gmin stepping at 1e-5 and ended on the cold
sweep's currents; the sample was solved again from cold and took 6.7 and 7.1
minutes under full load, against about 0.8 for the others.

An earlier version of this note said that stepping the codes in a transient
gave currents up to 0.6 LSB below the DC values at every odd code, with 5 us
and 10 us holds alike. The deck behind that figure was not committed, and no
deck run since reproduces it. ``make cal-transient CAL_RUN=FOLDER`` takes a run
folder of the calibration bench, replaces its sweep by a transient that holds
each code from 26 to 38 in turn, and prints the current at the end of each
hold against the same folder's DC sweep. On tt sample 1 of the run of
``make sigma-views`` at 59ca7f2 (the CI seed, extracted core) the worst
differences were these:

================================================  =========  =========
Transient settings                                Bypass 0   Bypass 1
================================================  =========  =========
``reltol`` 1e-5, 50 ns maximum step, 10 us holds  0.003 LSB  0.006 LSB
``reltol`` 1e-5, 50 ns maximum step, 40 us holds  0.000 LSB  0.003 LSB
default ``reltol``, no maximum step, 10 us holds  0.003 LSB  0.115 LSB
================================================  =========  =========

The last row is ``scripts/cal_transient.py FOLDER --hold 10e-6 --bypass 0 1
--reltol 1e-3 --max-step 0``. With device bypass at the default ``reltol``
the differences change sign from code to code, as bypassed devices keep
stale currents, but they stay far below 0.6 LSB. At ``reltol`` 1e-6 with
bypass the transient stopped on a time step too small. The same script on the
folder that ``python3 benches/cal.py --seed 1 --corner tt`` writes at b59186e, the design before the trim dump was held at the source
diode's level, whose sweep then ran on KLU (schematic core), gave 0.003 LSB
with 10 us holds at ``reltol`` 1e-5 without bypass, and 0.096 and 0.070 LSB
with 5 us and 10 us holds at the default ``reltol`` with bypass. Neither device
bypass, KLU, the hold time nor the trim dump gives the earlier figure. The sweep stays a DC analysis because it takes about 20 s where the
transient of 13 codes takes several minutes, not because the transient disagrees.

Offset ramp
~~~~~~~~~~~

The offset deck ramped 50 mV over 100 us with a strobe every microsecond.
That gives 0.5 mV a strobe, a few thousandths of an LSB at the integrator, and
the deck took about 41 s. The same 50 mV now spans the strobes from 2 to
22 us at 2.5 mV a strobe, in about 11 s. On nine samples the offset moved by
at most 2.1 mV and every final code held. The maximum step stays at 2 ns.
With 5 or 10 ns, or with device bypass, tt sample 5 missed a 0.5 mV overdrive
and read the next strobe (4.61 mV instead of 1.92 mV). The printed offset is
``out`` at the crossing of ``comp``, about 5 ns after the strobe, when
kickback has moved ``out`` by up to about 0.4 mV, so readings fall just off
the strobe levels.

Device bypass
~~~~~~~~~~~~~

``.option bypass=1`` skips a device's evaluation while its terminal voltages
move by less than the tolerances, and it cut the device load time of the full
loop by about 40%. The two pulses of the full loop then came out 0.064 and
0.112 %FS, or 0.104 and 0.007 %FS with ``xtrtol`` 7, where the deck without
it gives two pulses within 0.0001 %FS of each other. In the model's gate deck
it gave a time constant of -3.8 us, in the power-up deck a drift of 1.4 uA,
and in the loop deck the integrator read 94.6 mV instead of 43.9 mV at the
first strobe. A bypassed device keeps the charges and currents of its last
evaluation, which is too coarse for benches that integrate a charge or take
differences of mirror currents. Only the DC current sweep uses it, where it
gives the same currents to every printed digit.

Model bench run time
~~~~~~~~~~~~~~~~~~~~

With about seven runs on the machine, the model bench at tt did not finish
within its 30 minutes (``signoff sim signoff/ample.toml model --corner tt``,
extracted core). The gate deck alone took 13.5 minutes and the window deck
5.2, and copies of the pulse and loop decks took 9.7 and 16.6 minutes.
Without a maximum step ngspice steps no further than the print step, so
``tran 2n 50u`` took 25,110 points, and with a 100 ns maximum step 675. The
loop deck holds the co-simulated controller, and with ``set xtrtol=7`` it took
8,549 points and 783 rejections instead of 12,674 and 2,451. KLU cut its time
by another third with the same integrator voltages at every strobe, and a
100 ns maximum step brought it to 4,869 points with the integrator within
1 mV at every strobe. KLU in the parameter decks moved the gate time constant
by 1.7 ns and saved little, so they keep the sparse solver. The bench now
runs in 10.5 minutes at tt and ss under the same load, and the seeds of row
``cal_loop_code`` still end on their DC code.

The parameters are small differences of currents near 125 uA, so at the
default ``reltol`` of 1e-3 they move with the step settings. At tt the gate
time constant came out between 468.6 and 470.3 ns over five settings, and
468.8 ns at ``reltol`` 1e-4. The drift at the release was 3.50 uA with the
old step, 3.57 uA with a 100 ns step and 3.84 uA at 1e-4. The electrode
offset at tt moved from 21.82 to 21.71 mV, with 21.77 mV at 1e-4, so these
figures carry about 0.1 pC and 0.1 mV of tolerance noise.

The worst integrator difference at a strobe between the model and the
transistors of the extracted core (``strobe_error_lsb``, which no row holds)
read 0.17 LSB at tt, 0.13 at ss and 0.15 at ff on the model documentation's
first results (90b8d48) and 0.32, 0.28 and 0.23 in the CI run of 64251e7. No
deck moved it. Until 6863b4c the bench divided the difference by the
integrator swing of one LSB on the nominal 5 pF, and since then by the swing
on the measured integrating capacitance (9.51 pF at tt), which nearly doubles
the figure. The model bench of f323ebd, run again at tt (``signoff sim
signoff/ample.toml model --corner tt``, with its loop deck run to its end in
ngspice after the bench's 30-minute time-out under load), and that of 64251e7
gave the same integrator at every strobe to 0.7 mV and a worst difference of
41.2 mV at the fourth strobe in both, 0.317 LSB. Both sets of step settings
are therefore kept. The worst strobe is the first one within 1 V of VMID,
where the integrator on transistors sits at -0.45 V and 8% nearer VMID than
the model's. The difference grows with the distance from VMID (0.1 mV at
-0.04 V, 7 mV at -0.09 V, 19 mV at -0.21 V, 41 mV at -0.45 V and 116 mV at
-0.90 V), which fits the mirrors' output resistance as ``out`` leaves VMID,
an effect that the model's DC table at VMID does not hold. It was not run
apart. Those strobes lie far from the comparator threshold, so no decision
moves.

Kit-cell bench run time
~~~~~~~~~~~~~~~~~~~~~~~

With about seven other simulations on the machine, the overhead bench at tt
took 58.6 minutes and the power-down bench at ff 12.7 minutes (extracted
core), against 32.7 and 6.6 minutes in the CI run of f323ebd. The overhead run
had 18,195 time points, about 38 in each half cycle of the clock, and the
power-down run about 33, although its controller clock is gated. The clock
edges set that count. After each of the four breakpoints of an edge (the start
and end of the 100 ps edge, and 0.35 and 0.6 ns after it) ngspice restarts
with a tenth of its last step and at most doubles it, so it needs about 19
points to climb back to the 100 ns maximum step. A point took 4.5 Newton
iterations on average, and loading the 32,751 equations took 69% of the run.
Most of them come from the 4,000 kit transistors, whose model carries a body
resistor network.

With ``.options bypass=1`` the overhead bench ran in 47.5 minutes on the same
points, and its figures moved by 0.004 uA at most. The 40 one-cycle averages
in a phase window scatter by 0.042 uA, which gives each phase figure a
standard error of 0.0066 uA. In the power-down bench at ff the option raised
the figure from 38.25 to 40.45 nA, 2.2 nA of it on VDD, because the stale
currents of bypassed devices are as large as the leakage being measured, so
only the overhead bench uses it. A 500 ns maximum step saved 1% of the points
and cost 8% more iterations, and a 50 ns step took 12% more points, so the
step stays at 100 ns.

The overhead pulse now starts at 96 us, 1.5 us after ``cal_done``, and the
run stops at 212 us, 1.5 us after the anodic phase. The flip-flops are held in
reset until 40 us, so the clock and its breakpoints start at 37 us through a
clock delay of the system bench, which is zero unless a bench sets it. The
run has 14,469 points and 70,060 iterations against 18,195 and 87,109.
Started together, the old and the new deck took 52.1 and 34.8 minutes. The
controller still calibrates in 54.5 us with 50 us phases and a 10 us gap, and
the figures are 22.591, 22.587 and 22.591 uA (worst, cathodic, anodic)
against 22.591, 22.584 and 22.591 uA before. The bench stays the longest run
of the sign-off, because every half cycle of the kit-cell controller costs the
same 38 points.

In the CI run of 1007845 (extracted core) the overhead run took 32.1 minutes, the whole spec
check 32.3, and with the faults after it ``.ci/run`` took 42 minutes. Averaged
over 5 us windows, the overhead of each 50-cycle phase of that run was 22.89
and 22.92 uA in its first 5 us and then stayed between 22.565 and 22.624 uA;
over the middle 10 us it was 22.574 and 22.581 uA against 22.587 and 22.591
over the middle 40 us. The row asks for the overhead in the middle of a phase,
which a window of 10 whole cycles 5 us after the phase starts gives with a
standard error of 0.013 uA from the cycle-to-cycle scatter above. The overhead
phases are now 20 cycles (``pw`` 20) with the 10 us window in their middle,
and the run stops at 152 us, so the controller runs 115 cycles in place of
175. ``signoff sim signoff/ample.toml overhead --corner tt`` (extracted core) gave 22.598 uA
(22.598 cathodic, 22.596 anodic) with 9,932 points against 14,469, and took
30.6 minutes with no other run on the machine, on a day when a 60 us piece of
the old deck ran at 0.18 s a point against 0.13 s a point in that CI run under
full load. The gap between the phases is now 3 cycles, the shortest that
delivers the whole anodic charge, and the run stops at 145 us, 108 cycles
after the clock starts. In the CI run of 64251e7 the bench gave 22.595 uA on the extracted core
(22.595 cathodic, 22.590 anodic) with 9,393 points, in 29.1 minutes under full
load on the same slow day.

The power-down run now stops at 55 us, after its window, and gives 38.251 nA
at ff and 18.222 nA at tt as before. A clock started at 17 us cut a further
quarter of its points, but lowered the VCCD current at tt by 0.013 nA in every
cycle of the window. That is a change in the state of the kit cells, so the
power-down bench keeps its clock from the start.

Settling and start-up decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The settling deck stepped no further than its 10 ns print step over 155 us
and took 819 s at tt with eight runs on the machine, against a time-out of
10 minutes. The pwl corners of each phase edge force short steps where the
currents move, so a 100 ns maximum step with KLU takes it to 76 s, with the
settling times within 0.6 ns at every corner (0.0234, 0.0251 and 0.0214 us for
the sink at tt, ss and ff). The start-up deck's 1 ms ramp now takes a 500 ns
maximum step and the deck runs on KLU, which halves its time, and both
settling figures are unchanged at every corner.

Calibration currents as a DC sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first calibration bench stepped the trim code through a DC sweep of a
source whose bits were decoded with ``floor()`` in behavioural sources. It
took 122 s for one sample. Setting the code bits with ``alter`` and one
operating point for each code took 51 s.

Compliance as a DC sweep
~~~~~~~~~~~~~~~~~~~~~~~~

The first compliance bench swept the electrode voltage in a DC analysis, fed
each core from an ideal 5 uA source and read saturation margins from device
parameters. Every sweep point needed dynamic gmin stepping, and the run had not
finished after 12 minutes. The bench now ramps the electrode in a transient
at 20 mV/us with each core fed by its own reference level, and finishes in
about 3 minutes. Device parameters are left out because a sign-off run
renumbers devices once the core is extracted.

Gate-level controller run time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The overhead and power-down benches did not finish within 20 minutes with
the default sparse solver and a 20 ns maximum step. On the controller alone,
8 us took 226 s with the sparse solver, 118 s with KLU and 82 s with KLU and a
100 ns maximum step, all at a ``reltol`` of 1e-4. With KLU and a 100 ns step
the overhead bench still did not finish within 60 minutes at tt. Both benches
now use KLU, a 100 ns maximum step and the default ``reltol``. The figures
they measure are averages over 10 us or more. The clock edges get their short
steps from breakpoints (see the clock edges for kit cells below).

Calibration sweep with KLU
~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``.option klu`` the DC sweep of the calibration bench lost its operating
point at some trim codes, where gmin and source stepping both failed, and the
transient fallback of ngspice settled in a wrong state. At ss with low R and C
at 0 C and VDD 3.3 V the current at code 15 came out 5.4 uA below code 14, and
the bench did not finish within its 10 minutes (``make crossings``, extracted
core). The deck that this run wrote, moved to tt, took 467 s with 25 fallbacks
and gave 111.6 uA at code 32 against a sink current of 125.1 uA. With the
default sparse solver the same decks ran without a fallback in 152 s at tt
(125.06 uA at code 32) and 138 s at the crossing, where a transient that steps
the code from 14 to 16 gives the same currents to four digits. The sweep now
runs on the sparse solver, and the offset transient keeps KLU.

Offset run at 70 C
~~~~~~~~~~~~~~~~~~

At ff with high R and C at 3.0 V and at tt, both at 70 C, the calibration
bench reported a comparator offset of -24.8 mV, which is the start of its
ramp (``make crossings``, extracted core). The hold latch came out of the
operating point high, so ``comp`` rose at 0.41 us and fell at the first strobe
at 1.0 us, and the measure took that first rise. The measure now starts after
2 us, as the note on the hold latch requires, and gives -0.415 mV and 0.008 mV
at those crossings. A flip at the first or the last counted strobe of the ramp
fails the bench. The search had still ended on the ideal code, because 24.8 mV on the
5 pF integrator over 4 us is about 0.1 LSB.

Trim step at the fast corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim unit is a fixed fraction of the reference current, so the step in
%FS of the nominal 125 uA follows full scale, which the poly resistor moves
from 112 uA at ss to 142 uA at ff. With a 0.2 uA copy into the trim diode
(W = 1.75 um) the step came out 2% above its design value, 0.255% of full
scale, and the mean step over 30 mismatch samples at ff reached 0.304 %FS,
above the specification's 0.3 (``signoff sim signoff/ample.toml cal --corner
ff``, schematic). The copy was narrowed to 1.67 um, which centres the step at
about 0.243% of full scale between the ss and ff limits.

With the core extracted, the CI run failed row ``trim_step`` at ss: one of the
30 samples gave 0.1992 %FS, and the samples ranged from 0.1992 to 0.2262 at ss
and from 0.2613 to 0.2894 at ff, with a sigma of 0.006 %FS at each corner.
The ratio of the ff to the ss step is 1.29, so the 0.2 to 0.3 %FS window
leaves about 0.018 %FS, or three sigma, on either side once it is centred,
and at 1.67 um it left 2.6 sigma at ss and 3.4 sigma at ff. The copy was
widened to 1.70 um, which raised the step by 1.4%, and in the second CI run
the samples ranged from 0.2018 to 0.2293 at ss and from 0.2650 to 0.2936 at
ff. The worst sample at ss keeps only 0.002 %FS of margin. The sources of
the spread and the longer copy that followed are in "Trim step spread".

Full-loop residual at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the trim copy was narrowed, the full loop at ss calibrated to code 32
and left 0.262 %FS between the phases (``signoff sim signoff/ample.toml sim
--corner ss``, schematic), inside the specification's 0.5 but above the
0.2 %FS stretch residual. The calibration bench on the same circuit without
mismatch (``signoff sim signoff/ample.toml cal --corner ss --samples 0``) gives
-0.290 %FS at code 32 and a step of 0.216 %FS, so the balance lies near code
33.3, and the RTL's search fed with those currents ends on 33. The phases of
the full loop at code 32 agree with the bench within 0.03 %FS at ss and tt, so
the charge that reaches the electrode is what the bench predicts. The full
loop's calibration itself ended one code low at ss.

The cause was the mirrors' turn-on. The segments were turned on at the start
of calibration and the first integration window opened about 2 us later. In
full loops with the kit's mismatch at seeds that CI does not run, the net
current drifted by 0.4 to 0.7 uA across that first window and was straight in
every later one, so the MSB decision at code 32 leaned about one LSB towards a
strong source. The controller now turns the segments on while it waits for
``ref_ok``, so the mirrors have settled for at least ten cycles before the
first window. The full loop at ss then ended on code 33 with 0.046 %FS
(``signoff sim signoff/ample.toml sim --corner ss``, schematic core, 23 min
under load), and row ``cal_loop_code`` keeps seeds whose balance lies just
above 32.

Gate-level controller in the overhead bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the default ``reltol`` the overhead bench finished in about 26 minutes but
measured no phase. The controller reset, started calibration and drew the
calibration current, but after 56 us its strobe rose on five consecutive
cycles, the integrator reset opened at irregular times and ``cal_done`` never
rose.

The same gate-level netlist alone, fed from a steady 1.8 V with ``rst_n``
released at 40 us and the comparator input held low, fails in the same way.
Its cycle counter, which the RTL steps from 1 to 6, went from 1 to 0 and from
3 to 5 at the default ``reltol``. At 1e-4 it stepped correctly at first, then
held 5 for two cycles and later jumped from 3 to a new step. With ``rst_n``
released at 2 us the counter stepped cleanly through six steps up to 40 us,
but ``cal_done`` rose only at 65.5 us in a longer run. The same netlist passes
every check of the smoke bench in Icarus. The errors depend on the tolerance
and on when in the run the counter steps, which points at the simulation of
the kit's flip-flops rather than at the synthesised logic. The cause was the
time step at the clock edges, described in the next note. The power-down
bench gave 37.85 nA at ff with ``reltol`` 1e-4 and the earlier ``dlclkp_1``
clock gate, and 37.97 nA at the default ``reltol`` with ``dlclkp_4``. Its
controller only has to park, which it did in both runs.

Clock edges for kit cells
~~~~~~~~~~~~~~~~~~~~~~~~~

With 2 ns clock edges ngspice placed its points 0.2, 0.6 and 1.4 ns into each
edge, so the clock buffer, the clock gate and the flip-flops behind them all
switched within one 0.8 ns step. A flip-flop whose clock and data both move
within one step can pass its input straight through, and the counter then
skips a state. The kit's cell SPICE has no junction or wiring capacitance, and
the truncation error check did not shorten that step. With 100 ps
edges at tt the gated clock crosses mid-rail about 0.4 ns after the start of
the edge and the flip-flop outputs about 0.8 ns after it. Breakpoints in that
window hold its largest step to 0.12 to 0.16 ns (0.21 ns with a single
breakpoint).

A short deck (``make gl-compare``) runs the synthesised controller alone on the
kit's cell SPICE from a steady 1.8 V, with ``rst_n`` released at 2 us and
``comp`` held low, for 52 us. It compares every output 50 ns before each clock
edge with the RTL in Icarus under the same stimulus, which strobes at 19.5,
25.5, 31.5, 37.5, 43.5 and 49.5 us and raises ``cal_done`` at 50.5 us. Each
setting below was run once at tt with KLU, the default ``reltol`` and a 100 ns
maximum step. The run time is the CPU time of the ngspice run, on a machine
shared with other runs.

==================================================  ======  =================================================  ========
Setting                                             Result  First departure from the RTL                       Run time
==================================================  ======  =================================================  ========
2 ns clock edges                                    fails   ``trim`` 61 instead of 62 at 38.0 us               3.1 min
2 ns edges, ``.option cshunt=2f`` (2,362 nodes)     fails   strobe at 42.5 us, one cycle early                 5.8 min
2 ns edges, ``method=gear``                         fails   strobe, ``cal_done`` and ``pd_a`` high at 5.0 us   4.7 min
2 ns edges, 1 pF step probe on every flip-flop      fails   ``int_rst`` never released (RTL at 15.5 us)        8.0 min
100 ps edges                                        fails   ``busy`` still high after ``cal_done`` at 50.5 us  5.0 min
100 ps edges, breakpoint at 0.45 ns                 passes                                                     6.0 min
100 ps edges, breakpoints at 0.35 and 0.6 ns        passes                                                     6.2 min
100 ps edges, breakpoints at 0.3, 0.55 and 0.8 ns   passes                                                     6.6 min
100 ps edges, breakpoints at 0.35, 0.6 and 0.85 ns  passes                                                     6.4 min
==================================================  ======  =================================================  ========

The breakpoints lie after the start of every clock edge, rising and falling,
and come from a pulse source that drives only a resistor. The step probe was
a 1 pF capacitor on a voltage-controlled copy of the gated clock and of every
flip-flop output, so that its truncation error would shorten the step while
those nodes switch.

The run with 2 ns edges took 1,920 points, the one with 100 ps edges alone
3,290, and every one with 100 ps edges and breakpoints about 4,000. The
number of breakpoints made no measurable difference (4,000 points with one,
4,008 with two). The benches that run the controller as kit cells (overhead,
power-down and the comparison deck) use 100 ps edges with breakpoints at 0.35
and 0.6 ns, which keeps a second point in the window at no cost. The
comparison took about 6 minutes, so it is a make target outside ``make
test``. The deck has since gained a pulse after ``cal_done`` and runs for
73 us (see "Short interphase gap").

The comparison deck at ss (1.62 V, 0 C) passes with the same settings in
about 6 minutes. With them the overhead bench at tt
(``signoff sim signoff/ample.toml overhead --corner tt``, extracted core)
took 36 minutes and measured only one phase, because of the bit sources of
the next note. After that fix the controller's phases last 50 us with a
10 us gap as set, and the bench gave 21.24 uA (21.23 uA cathodic, 21.24 uA
anodic) in 33 minutes. With the trim gate tied to ``iref`` until ``ref_ok``
it gives 22.55 uA (22.55 uA in either phase) in 32 minutes, inside the 60
minutes that the sign-off configuration gives it. The power-down bench with
the same settings gives 18.16 nA at tt and 38.25 nA at ff, in 7 minutes
each.

With the pulse at ``ipg`` 2 that the comparison deck gained later, the
controller of 06019e7 left its RTL at ss (``make gl-compare CORNER=ss
VCCD=1.62 TEMP=0`` with the breakpoints at 0.35 and 0.6 ns alone). Its
cathodic phase lasted 10 cycles instead of 5, no anodic phase followed, and
the sink stayed on to the end of the run. At ss the flip-flop outputs cross
mid-rail 1.15 to 1.43 ns after the start of the clock edge, beyond those
breakpoints, and ngspice stepped 0.24 to 0.33 ns there, against 0.06 to
0.15 ns at tt. The netlist synthesised from the controller of 2680d28, which
ran a gap of 2 as 2, passed the same deck at ss with the same settings. With
further breakpoints at 0.9, 1.2, 1.5 and 1.8 ns after every edge, the netlist
of 06019e7 follows its RTL at ss with 7,905 points against 5,755, in
16.5 minutes. The comparison deck carries these breakpoints. The overhead
and power-down benches do not, because the overhead bench runs at tt alone
and the power-down controller only parks.

Bit sources of the system bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The system bench sets each bit of ``amp``, ``pw`` and ``ipg`` with a
behavioural source whose gain is a braced expression of the bench parameter.
ngspice pasted the expression into the source as bare text, so
``v(bench)*{floor(pw/1)-2*floor(pw/2)}`` was read as
``v(bench)*floor(pw/1)-2*floor(pw/2)``. On a 1.8 V rail the lowest bit of
``pw`` came out at 40 V, ``pw`` read as 63 and ``ipg`` as 15, and in the
overhead bench at tt the source phase did not end within the run, so only
one phase was measured. The overdriven inputs also lifted the power-down
current at ff to 86.7 nA. Each expression now sits in parentheses, and every
bit of 50 and 10 gives 0 or 1.8 V in a scratch deck. The power-down bench
then gives 38.05 nA at ff (``signoff sim signoff/ample.toml powerdown
--corner ff``, schematic). The full-loop bench includes the same sources.

Model
-----

Integrating capacitance
~~~~~~~~~~~~~~~~~~~~~~~

The first model held only the DC table, the gate lag and the edge charge, and
against the calibration on transistors it integrated twice the voltage at
every strobe but the first. With both mirrors on, the integrator node behaves
as 8.7 to 10.5 pF over the corners, because the mirror outputs add about
2.6 pF to the 5 pF capacitor and the 1 pF comparator filter. One LSB therefore
gives about 130 mV in a window at tt, not 250 mV. No decision moves except
against the comparator offset. The model bench now fits the capacitance and a
fixed window charge from two held-code windows (``signoff sim
signoff/ample.toml model``, each corner, extracted core).

Mirror recovery in the first window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the mirrors turned on during the ``ref_ok`` wait, the net current at
code 32 still exceeds its DC value by about 190 nA 7.5 us after turn-on and
decays with a time constant of 3.5 to 3.9 us, which leaves about 0.2 LSB of
charge in the first window. The model holds it as a drift from the release of
``rst_n``, measured by the bench from a power-up deck.

Seeds of the calibration-loop row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Row ``cal_loop_code`` ran at seeds 7 and 8, chosen for their balance of 32.80
and 32.85 on the netlist of the time. The kit draws its mismatch in the device
order of the flattened netlist, and the stimulator's reference is the first
instance of every deck, so any change of device count or order in the
reference, the core or the steering draws other values at the same seeds, and
the row would then test whatever balance those seeds happen to get.

The bench now picks its seeds on the netlist that it simulates. It solves one
operating point of the stimulator without mismatch, then the currents at codes
0, 32 and 63 and the sink current of each of seeds 1 to 12 from nodesets on
that point, and keeps the two seeds with the lowest balance above 32.7. A
balance just above 32 makes the first decision, at code 32, the one with the
least margin, and the floor keeps the rounding step 0.2 LSB clear of its half
code. The row asks for one run at each pick (``at = {loop_pick = [1, 2]}``),
each run scans the twelve seeds, and each prints both picks and their scanned
balances (``pick1_seed``, ``pick1_scan_balance`` and so on) beside the
balance of its full sweep. A picked seed whose full sweep gives a balance more
than 0.05 LSB from the scan fails the run. On the netlist of fb8e68b the scan
picked 7 and 8 (32.804 and 32.85), the seeds that the row used before, and both
loops end on the DC code (``signoff sim signoff/ample.toml cal_loop --corner
tt``, extracted core). The scan costs about 11 s a seed under load, and each
run took 11.7 minutes with ten or more runs on the machine, 3.7 of them in a
scan of sixteen seeds, so the list was cut to twelve.

The longer trim reference lowered the step at ff and moved every balance. In
the CI run of 671e6d9 (extracted core) the scan again picked 7 and 8, now at
33.14 and 33.34,
the lowest of the twelve above 32.7, and both loops ended on their DC code
33. Each run took 6.0 minutes. The row's title, which names balances just
above code 32, describes the seeds of the earlier netlists.

Supplies of the model bench's loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss the calibration on transistors in the model bench ended on code 32
where the model and the DC search ended on 33 (balance 32.70), and an earlier
version of this note left the cause open. The cause was the deck. The model
bench builds its loop deck from the calibration-loop bench file, which is
pasted after the sign-off header and carries its own default ``.param vdd=3.3
vccd=1.8``. ngspice keeps the last definition of a parameter, so the loop ran
at 3.3 V and 1.8 V at every corner, while every block deck that made the
model's parameters ran at the corner's supplies. In the CI run of 2680d28 the
loop's ``cal_loop.dat`` ends with VCCD at 1.80 V at ss and at ff. The full
loop of the ``sim`` bench was right, since the sign-off command appends the
corner's values to a plain deck, and it ended on 33 at ss.

Every deck that a command bench composes (calibration, calibration loop,
model and long run) now passes through ``benches/corner.py``. It puts the
corner's ``vdd``, ``vccd`` and temperature after everything else in the deck,
and adds a line to the control block that echoes the supplies and the
temperature of the last analysis, read from the nodes ``vdd`` and ``vccd``
and from a behavioural source on ``temper``. The bench fails when a run's
values differ from the corner's by more than 10 mV or 0.01 C, and prints the
farthest values over its runs as ``run_vdd``, ``run_vccd`` and ``run_temp``
with ``runs_at_corner``. ``tests/test_corner.py`` composes each of these
decks with an ss header and checks the last definitions, and runs ngspice on
a small deck with a pasted default after the header at an operating point,
a transient and a DC sweep.

After the mend the model bench gave these codes (``signoff sim
signoff/ample.toml model --corner tt``, then ss and ff, extracted core, with
ten to twelve runs on the machine, commit 6bc5d1d):

======  ==========  ===========  ==========  ==================
Corner  Model code  Transistors  DC balance  Supplies in force
======  ==========  ===========  ==========  ==================
tt      32          32           31.79       3.3 V, 1.8 V, 27 C
ss      33          33           32.70       3.0 V, 1.62 V, 0 C
ff      31          31           31.15       3.6 V, 1.98 V, 70 C
======  ==========  ===========  ==========  ==================

The transistors now end on the DC search's nearer code at every corner, and
``model_code`` is 0 at each. The loop at ss and ff now runs the circuit that
the model describes, so ``strobe_error_lsb`` is comparable there for the
first time (model documentation, "Results"). In the CI run of 671e6d9, with
the longer trim reference, the model and the transistors both ended on
code 32 at every corner (balances 32.09, 31.83 and 32.49, extracted core), and every
transistor run of the calibration, calibration-loop and model benches
printed its corner's supplies and temperature.

Short interphase gap
~~~~~~~~~~~~~~~~~~~~

With ``ipg`` 2 the sink turned off one cycle before the source phase, and its
turn-off disturbed the shared reference while the source settled. The source
entered the electrode about 15% low and recovered over about 2 us, and the
phase lost about 10 pC, 1.7 %FS of a ``pw`` 5 phase (tt, schematic core). The
model did not hold this and missed that pulse by 10.7 to 11.9 pC on the
extracted core (``short_gap_charge_error_pc`` of the model bench, CI run of
f323ebd).

The same pulse deck at tt on the extracted core, with ``pw`` 5 and gaps of 10,
4, 3 and 2, left 1.90, 1.18, 0.14 and -9.79 pC between the two phases. With a
gap of 3 the sink turns off on the same edge as the source turns on, two
cycles before the source phase, and the source settles in time.

The controller was first changed to run every ``ipg`` below 3 as 3 in
bf78e5c, and the logic bench and the model bench passed with it. In the CI
run of 72f89ce the overhead bench then lost its anodic phase: the synthesised
controller on the kit's cell SPICE left ``connect`` and ``src_en`` low at the
end of the gap while ``int_rst`` opened. The same controller alone in ngspice
with ``pw`` 5 and ``ipg`` 10 did the same, and the netlists with either this
change or the ``stim`` change of "Late stim through the synchroniser" alone,
or with neither, all made the anodic phase. The gap change was taken out
again in e00a759, and an ``ipg`` of 2 cost about 10 pC until the change
below. That overhead bench already had 100 ps clock edges and breakpoints at
0.35 and 0.6 ns after each edge, but ran without device bypass, with its
clock from the start, and with 50-cycle phases and a 10-cycle gap. It has not
been run again.

The controller of 06019e7 again runs every ``ipg`` below 3 as 3, and its RTL
differs from that of bf78e5c only in a comment. The logic bench checks for
``ipg`` 0, 1 and 2 that the gap lasts 3 cycles, that the sink turns off and
the source turns on two cycles before the anodic phase, and that the phase
carries its whole charge. The comparison deck of ``make gl-compare`` now ends
with a pulse at ``pw`` 5 and ``ipg`` 2. With the breakpoints of the kit-cell
benches alone the netlist followed its RTL at tt and ff and left it in the
pulse at ss, which further breakpoints cured (see "Clock edges for kit
cells"). With them every output of the netlist agreed with its RTL at all 145 samples at tt, ss and ff (``make gl-compare``, with ``CORNER=ss VCCD=1.62 TEMP=0`` and ``CORNER=ff VCCD=1.98 TEMP=70``, commit de69c94), in about 18 minutes each with eight runs on the machine.

The overhead bench at tt (``signoff sim signoff/ample.toml overhead --corner
tt -j 1``, extracted core, 06019e7) measures both phases, 20 cycles each with
a 3-cycle gap, and gives 22.606 uA (22.606 uA cathodic, 22.599 uA anodic).
It took 28.7 minutes with other runs on the machine. The model bench at tt
(``signoff sim signoff/ample.toml model --corner tt -j 1``, extracted core,
06019e7) gives a ``short_gap_charge_error_pc`` of 1.72 pC against 10.9 pC in
the CI run of 64251e7, with ``phase_charge_error_pc`` 1.72 pC and
``code_error_lsb`` 0, in 10.3 minutes. In its pulse deck the anodic phase of
the ``ipg`` 2 pulse carries 625.03 pC, 0.96 pC less than its settled current
at code 32 (125.198 uA) times its 5 us width, where the ``pw`` 5 pulse at
``ipg`` 10 carries 0.70 pC more. These charges were read from the run's pulse
record with the bench's own phase measurement. The ``ipg`` 2 pulse leaves
0.18 pC between its two phases. In the CI run of 671e6d9 the model missed the
``ipg`` 2 pulse by 1.78, 1.70 and 2.03 pC at tt, ss and ff (model against the
extracted core), against 1.74,
1.70 and 1.84 pC for the pulses at ``ipg`` 10.

Planted model fault
~~~~~~~~~~~~~~~~~~~

A reset switch with W and L swapped (W 0.5 um, L 20 um) left most of each
window's charge on the integrator, but the transistors' code stayed at tt and
moved by one code at ff, which row ``model_code`` allows, because the search
approaches these balances from one side. The model measures the window charge
and the integrating capacitance, so most slips of the integrator move the
model with the transistors.

The trim dump diode with its gate on vss instead of its drain was tried next
(``signoff sim signoff/ample.toml model --corner tt`` on a patched copy). The
steered-off trim nets then rest near VDD and every trim bit that turns on
dumps charge onto ``src_gate``, while the DC currents stay the same to the
picoampere. The model measured the charge behind a code step as a gate time
constant of 3.9 us instead of 0.47 us and still ended on the transistors'
code (32 against 32), so ``model_code`` passed. The balance sweep with that
time constant missed by 6.8 LSB (row ``model_sweep``).

The reset PMOS with its gate on ``int_rst`` stops the model bench at its
window deck (an integrating capacitance of 3.1 nF), so the row gets no value.
The sign-off command counts a fault as caught only where a row goes from met
to missed, and it reported this one as not caught in the CI run of 72f89ce.

The first two attempts share one cause: the model measures the window charge,
the integrating capacitance and the gate lag on the same circuit as the loop,
and the search reaches every balance near code 32 from above, so a slip of the
integrator or the source gate moves the model with the transistors or moves
the transistors by at most one code.

The fault that stands (``tests/faults/trim_shifter_input.patch``) feeds the
level shifter of trim bit 3 from ``trim2``, a copied line with its input left
unedited. The current deck drives the core's switches directly and sees the
right transfer, while the window deck and the loop run through
``ample_analog``, where bit 3 follows bit 2. The window fit then moves the
model's balance down by about two codes, and the loop's search meets codes 40
to 43 with the current of 32 to 35. On a patched copy the model ended on 30 at
tt and at ss, the transistors on 32 and 40 (``signoff sim signoff/ample.toml
model --corner tt``, then ``ss``, extracted core, 20 minutes each), so row ``model_code``
missed by 2 and 10 LSB. The catch at tt rests on its balance (31.79) lying
below code 32; at ss it has nine codes to spare.

Output core layout
------------------

Trim nets discharging into the source diode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the core extracted, the calibration part of the full loop at two kit
mismatch seeds (balance 33.26 and 33.31 at tt) ended on code 34 where the
search over the same run's DC currents gives 33 (``CAL_LOOP_SEEDS=7``, then 8,
``signoff sim signoff/ample.toml cal_loop --corner tt``). A copy of the seed-7
deck that saved the integrator showed a step of about -90 mV within 0.5 us at
every code change inside the rounding window. Both changes of that window
(33 to 34 and back) turn a bit on. A steered-off trim net sat at 2.29 to
2.31 V, pulled up by its dump switch, and a steered-on net sits at
``src_gate`` (2.04 V). The extracted layout gives each trim net about 140 fF
of bus and track capacitance, against a few fF of junction in the schematic,
so every bit that turned on pushed about 40 fC into the source diode, lifted
``src_gate`` by 2.4 mV and cost the integrator about two LSB of charge over
the window. The same deck with the schematic core moved the integrator by
less than 10 mV at those changes, and the same deck with the coupling from the
trim nets to ``trim_ngate`` removed still showed -85 mV.

The dump switches now drain into ``trim_dump``, a source diode unit fed by a
1.31 uA bleed from ``iref``, which sits within about 15 mV of ``src_gate``
from code 0 to 63. Both seeds then ended on code 33, the code of their DC
currents, and row ``cal_loop_code`` keeps them. The bleed adds 1.31 uA to the
overhead current.

Generator units without contacts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first GDS gave 2,113 nets in the layout against 343 in the schematic.
The script had set Magic to microns and to the internal grid before it made
the devices, and the generator then drew every unit without its first-metal
contacts ("Mcon width must be at least 0.17um"), so no source, drain or gate
touched the straps. The devices are now made with Magic's default units and
snap, and the script switches to microns only for its own shapes.

Local-interconnect notch at the tap node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tap node left the unit's drain contact through a short joint and rose
0.14 um beside the contact, which both decks flagged as li.3 (0.17 um). The
joint now covers the whole height of the contact up to its top, so the
contact and the rising route form one shape without a notch. The route still
clears the gate contact by 0.37 um.

Via enclosure on narrow wires
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Vias dropped on 0.14 um tracks and 0.23 um gate rows had the wider
enclosure only where the wire continued, and only as wide as the wire, so
via.5a, met2.5 and via2.5 failed at every via. Each via now carries its own
first and second metal pads with 0.085 um of enclosure along the wire.

Latch-up distance
~~~~~~~~~~~~~~~~~

With taps only in the rings, Magic reported LU.2 and LU.3 (diffusion more
than 15 um from a tap) across the inner rows. A tap strip under every source
rail, contacted to it, fixes this and also ties the bodies of every row.

Output coupled into the mirror gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the first track order, ``out`` ran beside ``iref`` in every sink column and
beside ``src_gate`` in every source column, and its bus lay between those two
buses. Charge coupled into a mirror gate reaches the output multiplied by the
mirror ratio of 25, so the compliance bench at tt gave 0.528 % (sink) and
0.287 % (source) on the extracted core, against 0.202 % and 0.115 % on the
schematic. Both peaks sat at the 70 V/ms edge at the start of the ramp. The
tracks and buses were reordered so that ``out`` lies between cascode gates, and
the figures fell to 0.333 % and 0.156 %. A first-metal source plate over each
unit gate, tried next, moved them by less than 0.03 % and was left out.

Odd groups off centre
~~~~~~~~~~~~~~~~~~~~~

The first maps placed the mixed mirror pair of the two odd groups half way
out, three pitches from the centre, and the map check stopped the script.
The mixed pair now sits next to the diode.

Copy width off the grid
~~~~~~~~~~~~~~~~~~~~~~~

The generator cannot draw 7.176 um on the 5 nm grid of a centred device and
drew 7.18 um. The table now gives 7.18 um, the width that the earlier notes
already name, which is 0.9205 of the unit width.
