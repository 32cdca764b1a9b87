Design failures and their fixes
===============================

Each entry is a failure met while the blocks were designed, with its cause and
the fix that was made. Each names the bench and corner that showed it. The entries
up to "Sources lose compliance at the corners" were met in release 1: their runs were
``signoff sim`` of that bench, or an ngspice run of the copier core alone where the
text says open-loop run, on the schematic and on the tree of 2026-12-22. The later
entries were met in release 2 and run with ``signoff sim`` on the tree of 2026-12-23,
on the schematic unless the entry says that the copier pairs were drawn (extracted).
None of them is repeated in CI except the rows of the README.

Regulating loop of the N copier oscillates
------------------------------------------

The first N copier had no compensation. Its regulating loop, opened at the
amplifier gate with the output on a diode load, crossed unity near 440 MHz with a
phase margin of about -5 degrees (open-loop run of the core, tt). In the copier
bench the output current rang for more than 100 ns after each output switch
closed.

Cause: the amplifier drain (the cascode gate) and the memory drain form two poles
of similar frequency.

Fix: a 98 fF MIM capacitor on the cascode gate. The loop now crosses near 53 MHz
with 73 degrees (``loop_copier_n``, tt).

Copier output collapses in the break-before-make gap
----------------------------------------------------

With every switch of the output node open for 4 ns between the sample and the
output phase, the memory transistor discharged the node to about 0.2 V, the
amplifier input fell to 10 mV, and the cascode gate had to slew back from 0.2 V
with 2 uA. The output current was still 2% off 60 ns after the gate switch opened
(``copier_n``, tt, first cut).

Cause: a floating output node in the regulated cascode.

Fix: the dump switch of each copier is a parking switch. It closes when the
others open and opens only after the next one has closed, so the output node
always sees a load near the bus voltage. Copy error at tt fell to 0.12% of full
scale (``copier_n``) and 0.05% (``copier_p``).

P sampling loop margin at ss_cold
---------------------------------

With a single 1 um PMOS gate switch, the P sampling loop had 31 degrees of phase
margin at 50 uA, ss_cold (open-loop run of the core). At 1.62 V the memory gate
sits at 0.78 V, where a PMOS switch has almost no drive.

Cause: the gate switch resistance makes a second pole of the sampling loop, as
design review finding R2 warned.

Fix: transmission gates of 2 um low-threshold devices on every memory gate, with
half-size dummies. The margin is 76 degrees at ss_cold in the same run.

P copier missed its copy error at ss_cold
----------------------------------------

``copier_p`` at ss_cold gave 0.78% of full scale, against the 0.4% limit, with a
slope of -323 nA between 10 and 50 uA. At 50 uA the P copier drives bus_n, which
sits at the N memory voltage (0.83 V) plus the drop of two transmission gates,
while its cascode needs the drain below about 0.89 V.

Cause: output compliance of the P copier at 1.62 V and -20 C.

Fix: the sample and output transmission gates of both pairs were doubled (6 um
NMOS, 12 um PMOS), which halves the two switch drops in the path. ``copier_p``
at ss_cold then gives 0.07% with a slope of -15 nA.

Whole-converter transient far over its CPU budget
-------------------------------------------------

The first phase drivers held 213 standard cells (about 1250 transistors, 73% of the
converter), with a chain of delay cells for every coarse phase. A 3 us stretch of
``adc10`` took 7.5 minutes, so a whole run would have taken over half an hour against
the 7 minutes of design review finding R9.

Cause: kit delay cells give only 0.3 to 0.6 ns each, so every delay needed a long
chain, and every transistor is a BSIM4 evaluation at every iteration.

Fix: each delay is one low-power inverter loaded by a MIM capacitor and squared by an
inverter (2 to 7 ns over the corners), and break-before-make is formed as the AND of
a late and a later copy of each term. The phase drivers now hold about 600
transistors. With KLU and a 200 ns supply ramp, ``adc10`` at tt took 7.5 minutes with
the default step control. The tighter step control below raises that again; the
figures are in the README.

Static hazard on the Ib steering at the word edge
-------------------------------------------------

``edges`` at tt showed 0.8 ns pulses on iso_n at every word edge, where pre_n falls
as first rises, and at ff_hot on rsi_n, where odd falls as first rises. A late and a
later copy that are both high let such a pulse through the AND.

Cause: two inputs of one term changing on the same edge.

Fix: iso_n, even (neither odd nor first) and oddp (odd and not pre_n) are formed from
the early phases and then delayed. The capacitor of the delay swallows the race.

Registers take a clock edge inside one step
-------------------------------------------

At ff_hot and ss_cold, ``edges`` reported a decision register that kept its old state
on one clock edge, and ``adc10`` at ff_hot gave codes that moved by up to 10 LSB when
only the step control was changed.

Cause: with ngspice's default trtol of 7 the simulator can step across the whole
clock edge of a flip-flop, and the Newton solution stays in the old state. This is a
simulation error; the flip-flop itself is a kit cell.

Fix: every bench that contains the phase drivers sets ``trtol=1``. ``adc10`` at
ff_hot then took 8 minutes instead of 2.3 (schematic, run of 2026-12-22).

Regulated cascodes of refsrc without compensation
-------------------------------------------------

Every N regulated cascode of refsrc first had about 0 degrees of margin at 350 to
480 MHz (``loop_refsrc``, tt), for the same reason as the N copier.

Fix: a 150 fF MIM capacitor on each cascode gate. The worst loop of refsrc now has
67 degrees at ff_hot (``loop_refsrc``, run A of the README).

Leakage of an idle dump into the Iref sink
------------------------------------------

The Iref sink first parked on a diode-connected P device, whose node sits within tens
of mV of vdd. The off switch to that node leaked 97 nA into the sink at ff_hot.

Fix: the sink parks on an NMOS follower from vdd, which holds its node near the bus
voltage.

Comparator loses its input at the strobe
----------------------------------------

In the first comparator the equalize switch glitched at the strobe and erased the
stored input, a floating NAND node carried one decision into the next strobe, and the
floating latch rails fed nA into the sense node during track (``comparator``, tt).

Fix: the equalize pulse is gated by trk, the NAND node is reset during track, and the
latch rails park on the threshold input while the latch tracks.

Sources lose compliance at the corners
--------------------------------------

At the bus voltage of a 10 uA sample, the Iref source misses its 0.1% target at
ss_cold (-0.13%) and ff_hot (-0.27%), and source against sink misses at ff_hot
(-0.37% for Iref, -0.42% for Ib against 0.3%) (``sources``, schematic, commit 11e6955).

Cause: the P regulating amplifier drops 0.21 V at ff_hot and 0.58 V at ss_cold across
the source device, which leaves 30 to 65 mV for the cascode and the switch.

Status: open and listed in signoff/pending. Referred to the input, a mismatch of the
Ib source against the sink counts about one third, so -0.42% of 30 uA is about 1 LSB,
and the converter benches still meet their code rows at ff_hot.

Sampling loop measured around its gate switch
---------------------------------------------

The first loop benches opened the sampling loop across the memory gate switch, so
the switch's on-resistance never entered the measured loop. With the switch of N
copier 1 cut to w=0.42 l=1, ``loop_copier_n`` still reported the design's margin.

Cause: the probe shorted the element whose pole it was meant to show.

Fix: a poly resistor of about 150 Ohm now sits between the sense node and the gate
switch of every copier, and the loop benches break the loop there, so the switch
stays inside. A loop that never crosses 0 dB prints no margin. The sampling loop of
copier 1, schematic, ``signoff sim`` at each corner on 2026-12-23:

.. list-table::
   :header-rows: 1

   * - Loop
     - tt
     - ss_cold
     - ff_hot
   * - copier_n, 10 uA
     - 88.5
     - 87.9
     - 88.7
   * - copier_n, 50 uA
     - 86.7
     - 76.5
     - 87.4
   * - copier_p, 10 uA
     - 84.3
     - 78.2
     - 85.7
   * - copier_p, 50 uA
     - 74.6
     - 74.3
     - 76.7
   * - copier_n, switch 1 narrowed to w=0.42 l=1, 10 uA
     - 66.7
     - 56.6
     - 72.0
   * - copier_n, switch 1 narrowed to w=0.42 l=1, 50 uA
     - 47.0
     - 32.1
     - 56.4

Margins are in degrees. The narrowed switch now shows as a margin under the 55
degrees of the specification.

Copy error depended on the time step
------------------------------------

With trapezoidal steps, ``copier_n`` at tt (schematic) gave 0.104% of full scale at a 0.1 ns
maximum step, 0.19% at 0.2 ns and 0.48% at 0.5 ns, and the run at 0.1 ns took 72 s.

Cause: trapezoidal integration rings on the switch edges, and the ringing lands on
the memory gate.

Fix: the copier benches use gear integration with steps of at most 0.5 ns. At tt
that gives 0.104% in 16 s, against 0.088% at 0.25 ns and 0.126% at 1 ns.

Decision register followed its input at ss_cold
-----------------------------------------------

``edges`` at ss_cold counted 10 wrong levels. A decision register's output followed
its input about 6 ns after the comparator output changed, while the register clock was
still high and about to fall.

Cause: a simulation error. The bench allowed 5 ns trapezoidal steps, and in one long
step the master latch of the kit flip-flop flipped although its clock had not fallen.
A copy of the same run with 0.2 ns steps kept the register right. The register clock
also fell over 5 ns at ss_cold, because it came straight from the squaring inverter of
an RC delay.

Fix: ``edges`` runs gear steps of at most 0.5 ns (edge_logic 0 at ss_cold, 178 s of
CPU), and the register clock passes a kit clock buffer, which gives it an edge of
about 0.1 ns. Gear steps with the default trtol were tried in the converter benches
too: ``adc10`` at tt gave the same codes in 493 s, against 903 s with trtol=1, but at ff_hot a
decision register changed in the middle of a period and the codes could not be read
(dp and dq both high). The converter benches keep trapezoidal steps with trtol=1.

Threshold trip points depended on the time step
-----------------------------------------------

With trapezoidal steps of 2, 5 and 10 ns, the P trip of 35 uA came out at 35.4, 34.3
and 35.5 uA in otherwise equal runs of ``threshold`` at tt (copiers on the schematic).

Cause: ringing of trapezoidal integration on the sense node at every strobe.

Fix: gear steps, with which 2 ns and 5 ns steps agree within 1 nA. The bench now
strobes a comparator pair on each side every period and ramps 0.8 uA a period, so a
run takes about 40 s of CPU instead of 84 s.

Memory gate coupled to the sense side of its own switch
-------------------------------------------------------

The first copier_n layout that matched its schematic gave 0.549% of full scale at
ff_hot in the extracted ``copier_n`` bench, over the 0.4% limit (0.104% on the
schematic). Removing groups of extracted capacitors in scratch runs showed the cause.

Cause: 0.89 fF between gs1 and mg1. gs1 follows the sense node once the gate switch
has opened, and the sense node swings by about 0.5 V from the sampling to the output
bus voltage, which moves the held current by about 110 nA per fF. The sense node to
mg1 (0.2 fF) came second. The first copier_p layout showed the same coupling (0.88 fF)
and a copy offset of 123 nA at ff_hot.

Fix: the gate switches keep first metal only at one contact at the top of each
stripe, the memory gate bar sits just above the switch diffusion, the far side of the
switch joins gs away from the mg track, and a vss shield separates the cascode riser
from the mg riser. gs1 to mg1 fell to 0.36 fF and sns to mg1 to 0.035 fF, and the
extracted copy error at ff_hot to 0.364%. About 0.25 fF is inside the switch
transistors' own stripes and stays.

Layout devices lost to a shared cell name
-----------------------------------------

Magic names each generated device cell from a short hash of its parameters. Two
different devices of the copier_p script got the same name, and the second was drawn
into the first one's cell, so the layout held a device of the wrong size.

Fix: the layout scripts rename each generated cell after its instance.

Floating sources split the N regulating amplifier
-------------------------------------------------

The first LVS of copier_n counted 23 low-threshold NMOS devices against 19, with the
xg and cg nets unmatched.

Cause: the vss bar of the script ended short of the amplifier fingers and the
power-down clamp, whose sources were left floating, so the fingers extracted as
separate devices.

Fix: the vss bar spans every source of the row.

Copy offset and slope outside their budget
------------------------------------------

The plan gives each copy 20 nA of offset (the error at 30 uA) and 20 nA of slope (the
error at 50 uA less that at 10 uA). On the schematic with half-size dummies,
``copier_n`` gave offsets of 21, 22 and 77 nA and slopes of 26, -24 and 26 nA at tt,
ss_cold and ff_hot, and ``copier_p`` slopes down to -48 nA at ff_hot.

Cause: the net charge of the gate switch. At the memory gate voltage (0.57 to 0.82 V)
the NMOS half of the transmission gate holds most of the channel charge, and the part
of it that reaches the memory side changes with the corner, so no dummy size cancels
it everywhere. The error scales with gm, so an offset at 30 uA also appears as a
slope. The drawn pairs add the coupling between the memory gate and the switch's own
sense-side stripe, which follows the 0.5 to 1 V swing of the sense node.

Attempts, each at tt, ss_cold and ff_hot (offset / slope in nA, ``signoff sim`` of
the copier bench, 2026-12-23):

.. list-table::
   :header-rows: 1

   * - Variant
     - tt
     - ss_cold
     - ff_hot
   * - copier_n schematic, NMOS dummy 0.84 um
     - -35 / -36
     - -16 / -42
     - 2 / -30
   * - copier_n schematic, switches 1.4 um, dummies 0.64 and 0.6 um
     - -2 / -23
     - -10 / -13
     - 27 / -39
   * - copier_n extracted, half-size dummies
     - 46 / 15
     - 3 / -40
     - 133 / -49
   * - copier_n extracted, NMOS dummy 0.88 um (kept)
     - 5 / -31
     - -24 / -53
     - 90 / -41
   * - copier_n extracted, NMOS dummy 0.8 um
     - -22 / -45
     - -43 / -62
     - 53 / -64
   * - copier_p extracted, first layout
     - 73 / -13
     - 16 / -77
     - 123 / -8
   * - copier_p extracted, gs moved away from mg, dummies 0.95 and 0.9 um (kept)
     - 2 / -34
     - 12 / -35
     - 12 / -39

A second round on ``copier_n`` followed on 2026-12-23 (``signoff sim`` of the copier
bench, working tree of branch switch). The sizes are gate switch halves N / P, then
dummies N / P, in um.

.. list-table::
   :header-rows: 1

   * - Variant
     - tt
     - ss_cold
     - ff_hot
   * - schematic, 2 / 2, 0.88 / 1 (the kept sizes above)
     - -20 / -23
     - -6 / -35
     - 23 / -26
   * - schematic, 1 / 1, 0.44 / 0.5
     - -13 / -21
     - -12 / -20
     - 21 / -49
   * - schematic, 1 / 2, 0.44 / 1
     - -5 / -14
     - -14 / -7
     - 40 / -34
   * - schematic, 2 / 2, 0.88 / 1, NMOS half and dummy at l = 0.15 um
     - 3 / -19
     - -18 / -35
     - 62 / 22
   * - schematic, gate switch replaced by a charge-free switch, no dummies
     - 27 / -37
     - 18 / -32
     - 64 / -67
   * - extracted, 1 / 1, 0.44 / 0.5
     - 13 / -24
     - -10 / -38
     - 92 / -86
   * - extracted, 2 / 2, 0.88 / 1, standard-threshold PMOS dump switch
     - 5 / -31
     - -24 / -53
     - 31 / 31
   * - extracted, 1 / 2, 0.44 / 1, standard-threshold PMOS dump switch
     - 19 / -21
     - -10 / -39
     - 45 / -8
   * - extracted, 1 / 1, 0.44 / 0.5, standard-threshold PMOS dump switch (kept)
     - 13 / -24
     - -10 / -38
     - 32 / -33

The charge-free switch shows that a large part of the error does not come from the gate switch.
Two other causes were found in the device currents of these runs.

* At ff_hot the lvt PMOS half of the dump switch, which is off while the copier
  samples and while it drives, leaks 60 to 80 nA into the drain. The leak differs
  between the two phases because the drain sits at 0.57 to 0.82 V while sampling and at
  1.35 to 1.61 V while driving, so the held current moved by up to 60 nA. A
  standard-threshold PMOS half removed this part (ff_hot offset 90 to 31 nA with the
  old switch sizes). The dump switch still passes the dump current through its lvt
  NMOS half.
* In the bench the input current steps to the next trial's level on the same edge
  on which the gate switch opens. Copier 1 is followed by the same level and copier 2
  by the next higher one, so only copier 2 samples part of the step. On the schematic
  with the charge-free switch at tt, copier 1 errs by 5, 0.5 and 0.5 nA at 10, 30 and
  50 uA and copier 2 by 38, 53 and 0.5 nA, and the slope figure takes copier 2's -37
  nA. The same split is seen on the drawn pair (tt, first switch sizes with the
  standard-threshold dump switch, copier 1 slope -5 nA, copier 2 -31 nA).

Halving the gate switch cut the error that the switch charge adds, but at ff_hot part
of that charge had been cancelling the leak above, so the smaller switch only pays
once the dump switch leaks less. The 1 um switch lowers the sampling loop margin at
ss_cold from 75 to 60 degrees (``loop_copier_n``, schematic and extracted). The PMOS
pair's bench, whose load is the NMOS pair, gave slopes of -29, -26 and -35 nA with the
kept ``copier_n``.

Status: copy_offset_n meets at tt and ss_cold and misses at ff_hot (32 nA).
copy_slope_n (-24, -38 and -33 nA) and copy_slope_p still miss, and the three rows stay
in signoff/pending. The bench's input step on the sampling edge accounts for about -30
nA of the NMOS slope at tt, so it should be moved off the gate edge, after which the
dummies can be trimmed again. A wider PMOS dummy raises both offset and slope and a
wider NMOS dummy lowers both, so dummy sizes alone cannot meet both budgets at ff_hot.

Input step of the copier benches moved off the gate edge (``scripts/phases.py``): the
input now steps halfway into a drive period, while it runs into the dump, as the bus
current of the converter stays constant until the sampling switch opens. With the kept
sizes the drawn pairs then gave (``signoff sim``, layout and circuits of commit 2e2e8df,
2026-12-23):

.. list-table::
   :header-rows: 1

   * - Pair, offset / slope in nA
     - tt
     - ss_cold
     - ff_hot
   * - copier_n
     - 7 / -14
     - -13 / -26
     - 23 / -35
   * - copier_p
     - -5 / -29
     - 6 / -23
     - 5 / -27

No offset or slope grew, and both rows of the NMOS pair now meet at tt. The
dummies were trimmed against the old bench and have not been trimmed again, so the rows copy_offset_n, copy_slope_n and
copy_slope_p stay in signoff/pending with these figures.

A third round retrimmed the dummies against the corrected bench (2026-12-23, working
tree of branch trim). The kept rows come from ``signoff sim`` of the copier benches on
the tree of commit 5e5ccd9. The other rows are ngspice runs of the decks that
``signoff sim`` wrote, with the dummy widths or the gs to mg capacitance edited in the
extracted netlist, and with the bench's 0.5 ns step unless the row says 0.1 ns. The copy errors were printed
for each trial as well as the two figures.

The trials show three effects that dummy sizes cannot cancel.

* The extracted copier_n held 0.40 fF between mg and gs. About half of it lay in the
  memory gate taps and the bus_p join beside the switch side taps, the rest inside
  the switch devices. The sense node swings
  from its sampling voltage to the bus voltage when the output switch closes, and that
  swing falls as the current rises (at ss_cold +0.24 V at 10 uA, -0.16 V at 50 uA),
  so the coupling acts as a slope. With that capacitance removed from the netlist the
  NMOS pair gave -19 / -10, -12 / -6 and -24 / -22 nA (0.1 ns step), against 4 / -17,
  -13 / -27 and 21 / -21 nA with it. The ss_cold slope of both pairs comes mostly from
  this coupling, and a dummy barely moves it at ss_cold (0.1 um on the NMOS dummy
  moves the ss_cold slope by 10 nA, the ff_hot offset by 44 nA).
* The bench's 0.5 ns step limits the figures at ff_hot. With the kept sizes of the
  second round, copier 1 at 50 uA erred by 4.4, 1.6 and 17.9 nA with steps of 0.5,
  0.25 and 0.1 ns, while copier 2 gave 21.0, 1.6 and 17.8 nA, so a slope at ff_hot
  is known to about 15 nA.
* In the copier_p bench the first 50 uA trial follows a 30 uA one, and the sampling N
  load still rings 61 ns after the output switch closes at ss_cold (+19, -32 and -26 nA
  at 61, 81 and 121 ns, 0.1 ns step). This raises copier 1's slope there by about 40 nA
  over copier 2's, whatever the P dummies are.

Note also that the copier benches open the sample switch 4 ns before the output switch
closes with the dump switch open, so the output node falls as low as 10 mV in the gap
(ff_hot, 50 uA), while the converter's phase logic closes the dump switch whenever both
are open. With the dump
switch closed in that gap (kept sizes of the second round) copier_n gave 4 / -13, -16
/ -27 and 21 / -21 nA instead of 7 / -14, -13 / -26 and 23 / -35 nA.

copier_n attempts, offset / slope in nA, dummies N / P in um:

.. list-table::
   :header-rows: 1

   * - Variant
     - tt
     - ss_cold
     - ff_hot
   * - 0.46 / 0.54, first layout, 0.1 ns step
     - 10 / -16
     - -9 / -25
     - 26 / -22
   * - 0.47 / 0.56, first layout, 0.1 ns step
     - 12 / -17
     - -6 / -23
     - 27 / -25
   * - 0.44 / 0.5, memory gate bar lowered from 3.0 to 2.45 um and the far switch side
       taken up on metal2 (gs to mg 0.32 fF), ``signoff sim``
     - 2 / -12
     - -13 / -22
     - 15 / -35
   * - 0.47 / 0.52, that layout, ``signoff sim`` (kept)
     - 11 / -9
     - -6 / -19
     - 22 / -28
   * - 0.47 / 0.52, that layout, 0.1 ns step
     - 9 / -12
     - -6 / -19
     - 23 / -18
   * - 0.47 / 0.5, that layout
     - 12 / -7
     - -6 / -19
     - 29 / -26
   * - 0.48 / 0.52, that layout
     - 15 / -7
     - -4 / -18
     - 23 / -22
   * - 0.465 / 0.53, that layout
     - 9 / -10
     - -8 / -20
     - 24 / -31

A join of the two switch sides on metal3 under the switch row, in place of the bus_p
track, left 0.31 fF and failed DRC, so it was not kept. With the kept sizes the
sampling loop keeps 73.8, 60.0 and 72.3 degrees (``loop_copier_n``) and
``loop_copier_p`` gives 57.6, 61.9 and 59.3 degrees at tt, ss_cold and ff_hot.
Over 30 mismatch samples at ss_cold (``signoff sim`` with ``--samples 30``) the kept
copier_n gives a copy error of 0.087 %FS at worst (-20 C and 85 C, copy_mismatch_n, at
most 0.6), offsets from -11.8 to 10.4 nA and slopes from -35.0 to -10.6 nA.
``signoff run`` of signoff/copier_n.toml and signoff/copier_p.toml passed on commit
b744415.

copier_p attempts with the kept copier_n as its load, dummies N / P in um (the kept
0.95 / 0.9 give -5 / -29, 6 / -23 and 5 / -27 nA):

.. list-table::
   :header-rows: 1

   * - Variant
     - tt
     - ss_cold
     - ff_hot
   * - 0.9 / 0.9
     - 7 / -17
     - 19 / 31
     - 14 / -18
   * - 0.92 / 0.9
     - 3 / -22
     - 14 / 25
     - 10 / -22
   * - 0.9 / 0.88
     - 1 / -21
     - 17 / 31
     - 4 / -24

None was kept. At 0.9 / 0.9 copier 2's slopes are within 20 nA at every corner, but
copier 1's ss_cold slope takes the load's ringing and the ss_cold offset comes within
1.3 nA of its limit.

Status: the kept copier_n meets copy_offset_n at tt and ss_cold and copy_slope_n at tt
and ss_cold. Both miss at ff_hot (22 and -28 nA), where a linear fit of the dummy
trials leaves about 20 nA at best even with the lower coupling, so the ff_hot offset
and slope cannot both come inside the budget by dummy sizes. copy_slope_p is
unchanged. The next steps are a layout with less gs to mg coupling on both pairs, a
bench step or charge tolerance fine enough for 20 nA at ff_hot, and the dump switch
closed in the bench's sample-to-drive gap as the converter does it.

Copy offset and slope depended on the time step
-----------------------------------------------

The copier benches ran gear steps of at most 0.5 ns with the default trtol. At ff_hot
the drawn NMOS pair gave offset / slope of 22.9 / -35.0 nA with those steps, 22.1 / -38.6
nA with 0.25 ns, 20.5 / -20.6 nA with 0.1 ns and 18.8 / -19.6 nA with 0.05 ns, so the
slope was some 15 nA from its converged value, on a row whose limit is 20 nA.

Cause: with the default trtol the step control lets a step run across the gate switch
edge, where the charge that the memory gate keeps is decided, so the error in that
charge follows the step size.

Fix: the copier benches run gear steps with trtol=1 and steps of at most 1 ns. Figures
of the drawn pairs (``signoff sim``, working tree of main on 2026-12-23, circuits of
commit 1b5b4ca), offset / slope in nA:

.. list-table::
   :header-rows: 1

   * - Pair and steps
     - tt
     - ss_cold
     - ff_hot
   * - copier_n, trtol=1, 0.1 ns
     - 4.0 / -14.6
     - -11.5 / -24.7
     - 19.0 / -19.6 (0.5 ns)
   * - copier_n, trtol=1, 1 ns (kept)
     - 4.4 / -14.0
     - -11.2 / -24.4
     - 18.1 / -19.4
   * - copier_n, trtol=1, 2 ns
     - 4.5 / -14.2
     - -10.9 / -24.1
     - 18.0 / -17.2
   * - copier_p, trtol=1, 0.1 ns
     - -9.0 / -41.0
     - -7.4 / -31.1 (-3.9 / -32.5 with 0.05 ns)
     - -1.9 / -29.9
   * - copier_p, trtol=1, 1 ns (kept)
     - -9.4 / -38.7
     - -2.1 / -37.6
     - -2.3 / -29.3
   * - copier_p, trtol=1, 2 ns
     - -9.0 / -38.5
     - -7.6 / -34.1
     - -0.9 / -30.4

With 1 ns steps a run takes about 19 s instead of 29 s. The NMOS pair agrees with the
finest steps within 1 nA, the PMOS pair within about 6 nA, which is the scatter that the
PMOS figures show between any two fine step sizes. The copy error in percent of full
scale moves by less than 0.01 %FS.

Note that the earlier figures of the copy rows in this document were taken with the
0.5 ns steps. With converged steps, the NMOS pair meets offset and slope at tt and
ff_hot and misses the slope at ss_cold (-24 nA), and the PMOS pair misses the slope at
every corner (-29 to -39 nA).


Fourth round, on the converged bench (gear, trtol=1, 1 ns steps) with the lowered
memory gate bar of the third round, ``signoff sim`` of the copier benches on the
working tree of main after the merge of branch trim, 2026-12-23. Dummies N / P in um,
offset / slope in nA:

.. list-table::
   :header-rows: 1

   * - Variant
     - tt
     - ss_cold
     - ff_hot
   * - copier_n 0.47 / 0.52 (third round)
     - 8.9 / -9.3
     - -4.5 / -17.5
     - 20.8 / -15.4
   * - copier_n 0.47 / 0.54
     - 7.9 / -10.7
     - -4.8 / -17.0
     - 18.7 / -18.0
   * - copier_n 0.46 / 0.53
     - 5.1 / -11.3
     - -7.0 / -17.9
     - 14.6 / -18.8
   * - copier_n 0.47 / 0.55
     - 7.6 / -11.6
     - -3.9 / -15.1
     - 16.2 / -21.1
   * - copier_n 0.46 / 0.52 (kept)
     - 5.6 / -10.9
     - -6.6 / -17.6
     - 15.9 / -17.2
   * - copier_n 0.45 / 0.52
     - 2.6 / -12.4
     - -8.8 / -18.3
     - 11.2 / -19.3
   * - copier_p 0.95 / 0.9 (kept), with the kept copier_n as load
     - -9.4 / -38.4
     - -2.2 / -37.6
     - -2.1 / -29.0
   * - copier_p 0.9 / 0.9
     - 2.7 / -26.1
     - 10.8 / -25.9
     - 7.7 / -21.2
   * - copier_p 0.92 / 0.9
     - -2.2 / -31.6
     - 5.5 / -30.8
     - 3.9 / -24.3
   * - copier_p 0.86 / 0.88
     - 5.3 / -21.3
     - 19.5 / 29.4
     - 5.6 / -20.5
   * - copier_p 0.87 / 0.85
     - -7.1 / -31.1
     - 14.6 / 26.0
     - -11.1 / -29.0

With 0.46 / 0.52 the NMOS pair meets copy_offset_n and copy_slope_n at every corner,
with at least 2.4 nA to spare. The PMOS pair's slope follows its NMOS dummy, but
below 0.9 um copier 1's slope at ss_cold turns positive (the load ringing of the third
round) while the offset there nears 20 nA, so no dummy pair brings copy_slope_p inside
at every corner, and the PMOS dummies stay at 0.95 / 0.9.

Comparator trip points spread in mismatch
-----------------------------------------

Ten mismatch seeds of ``threshold`` at ss_cold and -20 C (copiers on the schematic) gave
trip sigmas of 1.62 uA (N side, 35 uA), 0.65 uA (N, 25 uA), 1.65 uA (P, 35 uA) and 1.48
uA (P, 25 uA), so three sigma is near 5 uA against the plan's 2.5 uA. The 25 and 35 uA
trips of one side move together from seed to seed, which points at what they share: the
sense node's own memory device and the mirror chain from the master that feeds every
replica.

Attempt: every mirror unit of refsrc doubled in width and length (4 times the area,
the same W/L). Over ten seeds the 35 uA trips spread less (sigma 0.80 uA on the N side
and 0.85 uA on the P side, copiers extracted). The same run also moved every trip, by
-2.3 uA on the N side and +3 uA on the P side at tt, which turned out to come from the
drawn copiers and not from the units (next entry).

Second attempt: the same larger units with the memory fingers of the next entry in
place, ten seeds at ss_cold and -20 C. The sigmas were 1.38 uA (N, 35 uA), 0.76 uA (N,
25 uA), 0.93 uA (P, 35 uA) and 1.05 uA (P, 25 uA), so three sigma stays between 2.3 and
4.1 uA, and the N 35 uA trip, whose feed and replica differ from the 25 uA ones only in
their currents, still spreads most. The change was not kept, because the larger gates
also load the mirror inputs that must recover after every power-down.

The threshold bench's deck was then run by hand as DC sweeps at ss_cold and -20 C over
30 fixed seeds, without the comparators and with ammeters in the four replica feeds, in
the transfer mirror and in the feed of the N mirror input. Each static trip is the input
current at which the sense node crosses its threshold voltage. Note that a seed draws
another sample in these decks than in the bench, so only the spreads can be compared. On
the circuits of commit 4d9be2a every mirror ratio of 5 uA units spread by 1.9 to 3.3 %,
and the feeds explained most of each trip's spread:

.. list-table::
   :header-rows: 1

   * - Sigma over 30 seeds (DC, ss_cold, -20 C)
     - 4d9be2a
     - Third attempt
     - Fourth attempt
   * - transfer mirror against master (4 N units against 4)
     - 1.91 %
     - 1.91 %
     - 0.94 %
   * - 35 uA N feed against transfer mirror (7 P units against 4)
     - 2.99 %
     - 1.57 %
     - 1.57 %
   * - N mirror input against transfer mirror (4 P units against 4)
     - 3.25 %
     - 1.71 %
     - 1.72 %
   * - 35 uA P sink against N mirror input (7 N units against 4)
     - 2.04 %
     - 1.07 %
     - 1.07 %
   * - static trip, N 35 / N 25 uA
     - 1.13 / 1.02 uA
     - 0.82 / 0.79 uA
     - 0.65 / 0.66 uA
   * - static trip, P 35 / P 25 uA
     - 1.22 / 1.11 uA
     - 0.99 / 0.93 uA
     - 0.89 / 0.85 uA
   * - static trip less feed current, N 35 / P 35 uA
     - 0.55 / 0.76 uA
     - 0.55 / 0.76 uA
     - 0.55 / 0.76 uA

The part of each trip that its feed does not explain comes from the copier's memory and
regulating amplifier against those of the replica. It is 0.48 to 0.55 uA on the N side
and 0.76 uA on the P side, and no change in the feeds reaches it.

Third attempt (kept): every 5 uA unit on pg and ng (the P and N mirror inputs, the feed
of the N mirror input, the four replica feeds, the input dump and the master's stand-in
feed) is twice as long at the same width, which halves its W/L and doubles its area. At
ff_hot the P units still have 0.2 V across them, with a source-gate voltage of 0.55 V
(0.45 V before), and every feed was within 0.05 uA of its value. ``signoff sim`` on
commit 7b9c4c4 of branch thresh and on 58c1aa1, which differs only in comments
(2026-12-23): ``threshold`` gave the same trips as the first fix at all three corners
(0.260, 0.276 and 0.259 uA), ``sources`` kept every row (source_recovery 209, 197 and
231 ns at tt, ss_cold and ff_hot), ``loop_refsrc`` gave 66.7, 72.5 and 65.5 degrees, and
``calsrc`` kept every row that it met. Its calsrc_gain at ss_cold, the nearest to its
limit, moved from 0.088 % (commit 1b5b4ca) to 0.093 %, and calsrc_source_compliance at
ff_hot from -0.155 % to -0.152 %. The bench over 30 samples at ss_cold gave:

.. list-table::
   :header-rows: 1

   * - Row
     - -20 C, sigma
     - -20 C, three sigma about the mean
     - 85 C, sigma
     - 85 C, three sigma about the mean
   * - threshold_mismatch_n35
     - 1.02
     - 31.87 to 38.00
     - 0.78
     - 32.61 to 37.27
   * - threshold_mismatch_n25
     - 0.84
     - 22.42 to 27.45
     - 0.68
     - 22.97 to 27.02
   * - threshold_mismatch_p35
     - 1.06
     - 32.22 to 38.61
     - 0.89
     - 32.62 to 37.95
   * - threshold_mismatch_p25
     - 0.86
     - 22.58 to 27.71
     - 0.80
     - 22.73 to 27.52

Figures are in uA, from ``signoff sim signoff/cuscycleadc.toml threshold --corner
ss_cold --samples 30 -j 2`` on commit 58c1aa1 of branch thresh (2026-12-23). Both N
rows are now met at 85 C, and every row still misses at -20 C. Against the ranges of
run E (31.25 to 39.21 uA for the 35 uA N trip, 30.49 to 39.43 uA for the 35 uA P trip)
the spread fell by about a quarter.

The bench's sigmas at -20 C exceed the static ones by at most 0.2 uA, and 30 samples
resolve a sigma only to about 13 %, so the comparators and the 0.8 uA step of the
bench add little to the spread.

With the longer units also in the master's stand-in feed, ``loop_calsrc`` has less
margin in the master's hold loop: 57.7, 62.7 and 70.8 degrees at tt, ss_cold and ff_hot
against 69.6 degrees at tt and 75.2 at ff_hot on commit 1b5b4ca (at least 55). At tt
every other loop of that bench kept its figure within 0.1 degree, and ``loop_offsrc``
gave 65.9, 71.4 and 63.7 degrees.

Fourth attempt (not kept): the master and the transfer mirror in units of w=12 l=4,
four times the area at the same W/L, because the master drain sits at vdd/9 and leaves
no room for a longer device alone. The transfer error halved (table above), but
``calsrc`` (commit 49754d9) gave calsrc_gain 1.79 % at ss_cold, calsrc_master_p7
-0.45 % and calsrc_source 0.054 % at ff_hot, and ``sources`` gave a source_recovery of
243, 232 and 266 ns. The larger gate on mg slows the master's refresh, so the change
was reverted.

Fifth change (not kept): the stand-in feed and the input dump in units of w=4 l=1, the
W/L of the new units at their old length (``signoff sim`` on the working tree of branch
thresh, 2026-12-23). The hold loop then had 76.6 to 78.7 degrees, but the short units
carry about 24 % more at the same gate voltage, so the input dump gave 12.4, 12.6 and
11.8 uA instead of 10 uA (master_startup), and calsrc_master_p7 moved from -0.15 to
-0.25 % at ss_cold and from -0.21 to -0.29 % at ff_hot. The cause of the lost margin was
not examined further.

Status: the four threshold_mismatch rows miss and are listed in signoff/pending after
four attempts on the spread. With the feeds of the third attempt the largest shared term
is the transfer mirror (1.9 %, 0.67 uA at 35 uA), which cannot grow without slowing the
master, and the copier against its replica leaves 0.55 and 0.76 uA. The next step is in
the copiers and the plan rather than in the sizes of refsrc: a larger memory in both
copiers and replicas, or thresholds taken from the reference through fewer mirror
stages.

Drawn memory devices no longer matched their replicas
-----------------------------------------------------

With both copier pairs simulated as extracted, ``threshold`` at tt moved every trip:
32.7 and 23.1 uA on the N side, 38.4 and 28.0 uA on the P side, against 35.1, 24.7,
35.2 and 24.8 uA on the schematic.

Cause: the layouts draw the N memory as two 3 um fingers and the P memory as eight
4 um fingers, while the replicas of refsrc that set the threshold voltages were single
devices of 6 and 32 um. The narrow fingers have another threshold voltage, so a replica
no longer gave the sense node voltage of its current.

Fix: the schematics of both copiers and the replicas of refsrc write the memory
devices finger by finger, as drawn (LVS merges them as before). The extracted trips at
tt are 35.1, 24.7, 34.4 and 24.8 uA again.

Iref sink cell held 1 % too little
----------------------------------

The first calibrated Iref sink cell held 0.97 % (tt), 0.95 % (ss_cold) and 0.45 %
(ff_hot) less than the bench current, against the 0.1 % of the budget (``calsrc``).
The memory gate moved only 0.2 mV when the gate switch opened, so charge was not the
main cause.

Cause: both amplifiers of the cell pushed current into the memory drain. While the
cell sampled, the cascode gate was clamped to the drain and the holding amplifier
drove 0.24 uA into it; while it held, the parked sampling amplifier drove 0.38 uA. The
drain also sat 5.45 mV apart in the two states, 31 nA through its 5.7 uS.

Fix: the pin feeds the cascode drain, one amplifier holds the memory drain at an
internal reference in both states, and the sampling amplifier runs only while its own
cell refreshes, with its mirror gate and tail pulled down otherwise. The gate switches
of the cells are of one type (NMOS on the N cells, PMOS on the P cells) with their own
trimmed dummies, and every memory is 4 pF.

Attempts that did not work: a 6 pF memory with an 8 uA sampling tail slewed for 450 ns
from an empty cell and had not settled by the end of the refresh (+47 %); a 2 pF Miller
capacitor with 1.8 kOhm rang at ff_hot (-0.19 %), 3 pF with 4 kOhm at ss_cold (+2.4 %);
an amplifier switched off by its tail alone let its floating mirror gate draw up to
46 nA from the drain (droop 25.9 nA); regular-threshold switches barely conducted at
ss_cold (the source cell did not sample, -99.6 %); a half-size dummy gave -0.153,
+0.077 and -0.202 % at tt, ss_cold and ff_hot, because the charge split moves by about
0.28 % between ss and ff.

Droop of the held Iref cells
----------------------------

The cells drifted by 7 nA over their longest hold at ff_hot, over the 5 nA of the
budget.

Cause: not the memory gate, whose junction leakage moves it by about 1 uV/us. The open
Miller network of the sampling amplifier ended below vss and recharged through its
3 pF into the parked amplifier output and the memory drain (about 1.35 nA), and its
middle node drifted until an open low-threshold switch leaked 0.6 nA.

Fix: the middle nodes of the open network are tied to vss by small regular-threshold
devices, and its switches are of regular threshold. Droop is 2.4, 2.7 and 3.4 nA at tt,
ss_cold and ff_hot.

Ib sink cell against the Ib source at ff_hot
--------------------------------------------

The Ib sink cell held 16.7 nA less than the Ib source at ff_hot, against 10 nA.

Cause: the Ib source's output resistance (about 24 MOhm) between the refresh node
(0.74 V) and the bus (0.99 V), not leakage (the open switches leak about 5 pA).

Fix: offsrc's mirror units have four times the area, which also cuts their spread.

Calibrated cells in mismatch
----------------------------

Over 30 seeds at ss_cold (``calsrc``, cells of commit 88ed4ea), the Iref sink held
0.079 % on average with a sigma of 0.030 % (11 seeds above 0.1 %), the Iref source
against the sink spread from -0.019 to 0.263 % in two groups (sigma 0.089 %), and the
Ib source's absolute error had a mean of 0.25 uA and a sigma of 0.80 uA, 2.64 uA at
three sigma against 2 uA.

Cause of the two groups: the PMOS gate switch of the Iref source cell has almost no
drive at the 0.86 V memory gate of ss_cold (about 38 kOhm, 180 ns with the 4.8 pF
memory), so in seeds of higher threshold the sampling loop is still moving when the
switch opens (0.66 mV across the switch and about 50 nA in seed 14).

Attempts, none kept:

- A PMOS switch of 6 um settled in time but its feedthrough spread too much (seed 14
  at 0.054 %).
- A PMOS switch of 4 um by 0.35 um gave 0.015 % at ss_cold but -0.122 % at tt and
  -0.236 % at ff_hot.
- The PMOS switch with an NMOS half beside it (2 or 1 um, with dummies) held every
  tried seed within 0.015 % and the corners within 0.037 %, but the source cell then
  drooped by 5.1 nA at tt and 6.9 nA at ff_hot, over the 5 nA budget.
- The Ib source from 15 units straight on vbp, without offsrc's two mirror stages,
  gave 1.97 uA at three sigma, but the long units left saturation at ff_hot (Ib
  8.95 uA low).

The wider memory and longer cascode of the source cell (see "Calibrated cells at the bus
voltage of a 10 uA sample") raise its memory gate at ss_cold from 0.86 to 0.91 V. Over
the same 30 seeds the source against the sink then spreads from -0.022 to 0.052 % with
a mean of 0.008 % and a sigma of 0.018 %, in one group, and only seed 1 is above
0.05 % (``signoff sim`` with 30 samples at ss_cold, commit 740e35d of branch cal,
2026-12-23).

Iref sink cell at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~

Cause of the offset: the bench refreshes cell b from empty. While its memory charges,
the reference current has nowhere to go and lifts the pin to 2.5 V, and at ss_cold
the memory then overshoots to 86 uA to pull it back. The sampling loop settles with a
time constant of about 30 ns from about 600 ns, so when the gate switch opens at
750 ns the memory still carries 17 nA (0.085 %) more than the pin delivers, the
current that discharges the 3.5 pF on the pin, the cell drain and the Miller
capacitor. At tt the loop has settled by 700 ns. The residue depends on each seed's
path through the overshoot, which is also most of the sigma.

Attempts (``signoff sim`` at the corners named, working tree of branch cal on
740e35d, 2026-12-23):

- Two stacked diode-connected NMOS on the reference pin clamped it at 2.24 instead of
  2.54 V and left the ss_cold figure at 0.085 %. Not kept.
- Four units instead of two in the tail of the holding amplifier, to slew the cascode
  gate up from 0 V faster, gave 0.089 % at ss_cold and -0.045 % at tt. Not kept.
- A sampling amplifier tail of 24 uA overshot the other way and gave -0.080 % at
  ss_cold and -0.028 % at tt. Not kept.
- The cells' pin reference replaced by an ideal source (a bench probe, not a design
  change) gave 0.194 % at ss_cold, so the disturbance of the shared pin reference is
  not the cause.

Fix (kept): a sampling amplifier tail of 20 uA (ten units) with a low-threshold NMOS
mirror (see "Sampling amplifier of the Iref sink cell out of headroom at 1.62 V"). The
held sink cell is -0.039, -0.053 and -0.065 % at tt, ss_cold and ff_hot, the source
cell -0.002, 0.013 and -0.036 %, and the sampling loop keeps 65.3, 68.0 and 62.1
degrees (loop_calsrc, whose worst loop is still 58.2 degrees at ff_hot). Over the 30
seeds at ss_cold the sink cell spreads from -0.075 to -0.032 % with a sigma of 0.010 %
and the source against the sink from -0.024 to 0.047 % with a sigma of 0.017 %, so
calsrc_gain_mismatch and calsrc_source_mismatch are both met, the second with 0.003 %
to spare. The Ib source at the end of period 7 is 0.118, 0.172 and 0.230 % low at tt,
ss_cold and ff_hot, against 0.104, 0.156 and 0.209 % before. Runs: ``signoff sim`` on
the working tree of branch cal, 2026-12-23, the mismatch run with 30 samples at
ss_cold.

Commit 64fdfb1 has the tail alone. Its figures at the signed corners are within
0.01 % of these, but it fails at 1.62 V, as that entry describes.

Ib source
~~~~~~~~~

Over 12 seeds at ss_cold (commit 740e35d) the device currents split the spread of the Ib source as
follows: the 20 uA that refsrc copies from the master into vbpa varies by 2.2 %, the
feed of offsrc against it by 0.7 % and the Ib source against the feed by 2.0 %. The
limit of 2 uA at three sigma is a sigma of 2.2 %, so the copy in refsrc alone uses all
of it. A DC run of offsrc alone with ideal bias split its own 1.9 % into 1.0 % in the
feed, 1.2 % in the N copy and 1.7 % in the P stage.

Attempts (30 samples at ss_cold, working tree of branch cal on 64fdfb1, 2026-12-23),
none kept:

- N and P units of four times the area at the same W/L (N w=12 l=8, P w=32 l=4):
  2.15 uA at three sigma (sigma 0.70 uA). The nominal Ib at ss_cold moved by 6 nA,
  but the larger gates slow the mirror loops, and the Ib source is 0.433 % off at the
  end of period 7 at ss_cold (calsrc_master_p7, 0.4 %).
- N units of four times the area alone: 2.58 uA (sigma 0.85 uA), and
  calsrc_master_p7 reaches -0.405 % at ff_hot.

A larger area in offsrc trades its recovery after the master's hold against a figure
that the copy in refsrc bounds, so the next step is in refsrc: the four units that copy
the master into vbpa need about four times their area before offsrc's own stages can
be enlarged.

After the merge of branches cal, thresh and trim (refsrc with the longer mirror units
of the threshold_mismatch attempt), 30 seeds of ``calsrc`` at ss_cold gave a gain error
from -0.065 to -0.018 %, the source against the sink from -0.011 to 0.047 %, and an Ib
source of -2.99 uA at three sigma (``signoff sim``, working tree of main, 2026-12-23,
cells on their schematics).

Status: calsrc_gain_mismatch and calsrc_source_mismatch are met. calsrc_ib_abs misses
and is listed in signoff/pending.

make test over its CPU budget
-----------------------------

A clean CI run (`.ci/run`, commit 35a75b5, 2026-12-23) took 367 core-minutes of
``make test`` against the 200 that a 2-core CI machine needs.

Cause: the whole-converter transients. With the calibrated cells and the calibration
word, ``adc10`` takes about 24 CPU minutes on one core (it took 9 in release 1), and
twelve converter runs make up more than half of the total. The 120 copier mismatch
samples and the 60 threshold samples come next. In a 9 us stretch of ``adc10`` at tt,
77 % of the analysis time went into loading the devices (1598 transistors, half of them
in the phase drivers) and 28 % of the time points were rejected.

Attempts, each on the decks of run E with only the step or evaluation options changed
(``adc10``, whole run unless noted, CPU seconds on one core, 2026-12-23):

.. list-table::
   :header-rows: 1

   * - Options
     - CPU
     - Result
   * - trapezoidal, trtol=1 (run E)
     - about 1440
     - codes of run E (worst 1, 4 and 10 LSB at tt, ss_cold and ff_hot)
   * - gear, trtol=1 (9 us stretch)
     - 322 against 249
     - slower than trapezoidal steps
   * - gear, default trtol
     - 493 at tt
     - at ff_hot a register changed in the middle of a period (earlier run)
   * - trapezoidal, trtol=7
     - 413 to 447
     - tt within 1 LSB, ss_cold unreadable (dp and dq both high)
   * - trapezoidal, trtol=3
     - 602 at ff_hot
     - unreadable (dp and dq both high)
   * - trtol=1 with device bypass (kept)
     - 445 to 482
     - words within 2 LSB, worst 2, 4 and 10 LSB
   * - trtol=1 with bypass and reltol=2e-4
     - 858 to 888
     - words within 1 LSB of run E at tt and ss_cold

With a trtol above 1 the decision registers change state at the falling edge of their
clock. That edge comes from the falling edge of cmp, on which the comparators also
strobe, so a long step lets the slave latch take the new decision. A register clock
whose falling edge is clear of the strobe would let the step control go back to its
default, and it is the next step for the CPU budget.

Device bypass re-evaluates a transistor only when its terminal voltages have moved
by more than reltol. Against full evaluation at reltol 1e-3 it moves single codes by
up to 2 LSB, and the same bypass at a five times tighter reltol moves them by 1 LSB,
so these differences are of the order of the simulator's own tolerance. The converter
benches (``adc10``, ``adc6``, ``adc10_8mhz``, ``adc_power``, ``adc_range``) and
``edges`` (whose edges moved by at most 4 ps at tt, 109 s instead of about 300 s) run
with bypass. The threshold, copier and calsrc benches keep full evaluation, because
bypass moved a threshold trip point by 0.16 uA and with the tighter reltol saved no
time there.

First figures with bypass (``signoff sim``, commit 538ed10): ``adc6`` at ss_cold 0 LSB in
400 s, ``adc_range`` at ss_cold 0, 1023 and 3 LSB in 368 s, ``adc_power`` at tt 1.110 mW
and 79.4 % in 348 s.

With the register clock made a short pulse (entry "Undecodable over-range word at
ss_cold in CI"), the default trtol was tried once more on ``adc_range`` at ss_cold,
with trapezoidal and with gear steps (``signoff sim``, working tree of main,
2026-12-23). Both runs took about a third of the CPU time, and both gave unreadable
words (dp and dq both high, and 45 uA converted to 890 with gear). In a saved copy of
the trapezoidal run a single step of 3.8 ns spanned the register clock edge and a
register output changed 7.7 ns after that edge, with its input steady. The converter
benches therefore keep trtol=1.

The copier benches now run gear steps with trtol=1 and steps of at most 1 ns instead
of 0.5 ns (entry "Copy offset and slope depended on the time step"), about 19 s a run
instead of 29 s, which saves about a third of the 120 mismatch runs.

Status: the whole-CI figure is in the README.

Three more attempts followed run G (283 core-minutes, 8 simulations at once):

.. list-table::
   :header-rows: 1

   * - Change
     - CPU
     - Result
   * - copier benches with steps of at most 2 ns instead of 1 ns
     - 16 to 19 s a run against 19 s
     - copy offset and slope moved by up to 4.4 nA (copier_p at ss_cold), not kept
   * - copier benches with device bypass
     - 14 to 15 s a run against 19 s
     - copy slope moved by up to 72 nA (copier_p at ss_cold), not kept
   * - threshold bench with steps of at most 10 ns, with and without bypass
     - 48 s and 33 s against 48 s
     - the step limit does not set the step (device loading is 77 % of the time); bypass
       moved two trip points by 0.07 and 0.11 uA, not kept
   * - at most four simulations at once (``SIGNOFF_JOBS``, kept)
     - threshold at tt 52, 54 and 74 s of CPU a run with one, four and eight at once
     - eight simulations on the eight cores of this machine cost each run about 40 %
       more CPU time than four, so ``make test`` runs ``signoff run -j 4`` (or fewer
       on a smaller machine)

The threshold bench's ramp cannot be shortened without losing samples, because the
trip points of the 60 mismatch samples span 22 to 39 uA of its 20 to 40 uA ramp, and a
sample that does not trip ends the bench with an error.

6-bit supply ratio over its limit with the cells
------------------------------------------------

With the calibrated cells in the top netlist, ``adc_power`` at tt gave a 6-bit supply
current of 81.2 % of the 10-bit figure, against at most 80 % (power10 1.10 mW).

Cause: the master's stand-in feed (25 uA of P units) ran into its dump in every
period, the power-down of periods 12 to 19 included; refsrc drew 151 uA in power-down.

Fix: a switch opened by pd cuts the dump, so the feed stops until the next word's
refresh. refsrc draws 123 uA in power-down, and ``adc_power`` gives 79.2 % with power10
unchanged (``sources`` keeps source_recovery at 210 ns at tt).

Master hold closed before its break-before-make gap
---------------------------------------------------

Decoded from the delays of rf1, the master's hold switch closed about 3 ns early at
the period 7 edge, and ``edges`` counted it against edge_break.

Fix: the hold has a delay chain of its own on the complement of rf1.

Undecodable word after a 0 uA input at ss_cold
----------------------------------------------

Before the calibrated cells, ``adc_range`` at ss_cold gave dp and dq both high in
cycle 8 of the 0.95 uA word that follows the 0 uA word, so its code could not be read.
The register edges fell where they should (checked in the decisions), so the two
comparators disagreed about one residue.

Cause: not found. With the calibrated cells the same run gives 0, 21, 1023 and 996
(range rows met at ss_cold), and the case stays in CI as the range rows.

Undecodable over-range word at ss_cold in CI
--------------------------------------------

In the clean CI run of commit 9613bc5 (run F), ``adc_range`` at ss_cold gave dp and dq
both high in cycle 6 of the 45 uA word, so the three range rows had no value at that
corner. A copy of the same netlist that stopped at 20.4 us with more signals saved gave
a clean word there, so the failure depends on the sequence of time steps and is not a
fixed property of the circuit.

The register clock was cmp_l itself. Its rising edge takes the decision, and its falling
edge came about 7.5 ns after the comparators had resolved the next decision (ss_cold),
so a new register input and a falling clock edge were close together once a cycle. The
kit flip-flop is correct there, but with the step control the glue needs, a register
that sees its input and clock move within one step is the case that went wrong before
(see the entries on registers above).

Change, kept: the registers are clocked by a short pulse on the rising edge of cmp_l,
made by a small delay stage, so the clock falls while the old decision is still held
and before the comparators reset at the start of track. From ``edges`` (``signoff sim``,
working tree of main, 2026-12-23, glue on its schematic) the pulse is 2.0, 3.5 and 1.4 ns wide at tt, ss_cold
and ff_hot and falls 3.9, 6.6 and 2.7 ns before trk rises, the comparator output does
not move within 110 ns of a falling clock edge, and the four edge rows hold at every
corner (gate lead 4.72, 10.74 and 2.74 ns, break 4.90, 8.49 and 3.43 ns). With it
``adc_range`` (copier pairs extracted, the other blocks on their schematics) at ss_cold gives 0, 21, 1023 and 998 (range rows met) and at ff_hot 1,
27, 1023 and 1008 (as before the change, range_low and range_recovery miss there).

Break before make at ff, -20 C and 1.98 V
-----------------------------------------

In the crossing runs (commit c78e298) ``edges`` gave a break before make of 2.79 ns at
ff, -20 C and 1.98 V against 3 ns, where the glue delays run fastest.

Fix: the second delay stage of every phase, which sets when switches close, has a
20 um MIM capacitor instead of 18 um. ``edges`` then gives a break of 3.49 ns at that
crossing and 6.08, 10.51 and 4.27 ns at tt, ss_cold and ff_hot, with the gate lead
unchanged (4.72, 10.74 and 2.74 ns) and no glitch or logic error (``signoff sim``,
working tree of main, 2026-12-23, glue on its schematic). Switches close about 1 ns (tt) to 2 ns (ss_cold)
later than before.

Code errors at ff_hot with the drawn pairs
------------------------------------------

``adc_range`` at ff_hot converts 0, 0.95, 45 and 39.05 uA to 1, 27, 1023 and 1008 with
the drawn copier pairs (9 LSB), and ``adc10`` misses codes10 there by the same 39.05 uA
word. With the copier pairs on their schematics and everything else equal, the same run
gives 0, 24, 1023 and 1004 (5 LSB, every range row met) (``signoff sim --schematic``,
working tree of main, 2026-12-23). So the drawn pairs add about 4 LSB at the top of the
range at ff_hot.

The digits of the 39.05 uA word show where. The ideal residue of cycle 5 is 34.8 uA,
just below the 35 uA trip. The converter decided +1 there and then 0, 0 and 0, which
puts that residue between 38.75 and 41.25 uA, some 4 to 6 uA high. A constant error
doubles each cycle, so this is about 0.3 uA added in each of the first cycles, where
the copies carry 42 to 49 uA. The copier benches, whose single copier drives one P
copier, show only tens of nA at 50 uA, so the difference lies in what the converter
adds: two copies summed into one P sample, the Ib and Iref currents on the same bus,
and the shorter settling before each sample.

After the copier_n dummies were retrimmed on the converged copier bench (0.46 and
0.52 um), ``adc_range`` at ff_hot gives 0, 26, 1023 and 1006 (7 LSB, range_low now
met) and ``adc10`` misses codes10 there by 7 LSB (``signoff sim``, working tree of
main, 2026-12-23).

The cause was found with the residue cycle bench (next entry). Most of the error is
not in the copier pairs themselves but in the biases of their regulating amplifiers,
which move while the reference master holds its gate.

Copier biases move while the master holds
-----------------------------------------

The residue cycle bench (``cycle``) runs the first periods of a 39.05 uA word with
every decision at d = +1, as the converter runs them. Cells b are refreshed first, as
in periods 5 to 10 of a word, and then serve. N1 and N2 of the drawn copier_n each
sample the input with the Ib source and the Iref sink cell on bus_n (49.05 uA). Both
then drive bus_p while P1 and P2 of the drawn copier_p sample in turn with the Ib
source and the Iref source cell steered onto it (48.1 uA), and the P pair drives bus_n
into the N pair with the Ib and Iref sink cells on it, while cells a refresh from the
pin as the idle set of a word does. Every block reaches each bus through an ammeter of
its own, and the switch phases keep the converter's order (gate switch first, park in
every gap, break before make). The bench prints the error of each P copy against
2J - Ib - Iref, where J is what N1 and N2 drew while they sampled and Ib and Iref are
what the sources gave to bus_p (residue_error_na), and the same for the next N sample
(next_residue_error_na). The row residue_cycle holds the first at 50 nA, the plan's
loop offset and radix budgets together. The comparators are left out of the bench.

A first version of the bench read P1 and P2 one at a time, after a park and without
a refresh. At ff_hot each P copy then erred by +54 to +56 nA and the sum of the N
copies by +24 nA, a residue error of +80 nA (``signoff sim``, commit 7dda666, -21 nA
at tt, -58 nA at ss_cold). The copier_p bench gives about -17 nA at 50 uA there. The
difference is the bench's own sequence: it opens the sample switch 4 ns before the
output switch closes, with the parking switch open, so the output floats to 1.95 V in
the gap and P1's memory gate moves by +0.44 mV after its switch opened, against
+0.17 mV when the node is parked as the converter parks it. The copier_p dummies were
trimmed with that gap in place.

Repeated in every cycle, that error would be worth about 2 LSB at the input. The rest
appears when the P pair drives during the refresh of an Iref sink cell, as it does in
periods 5 and 6 of every word:

.. list-table::
   :header-rows: 1

   * - Residue error, nA
     - tt
     - ss_cold
     - ff_hot
   * - P copies during the master's hold (residue_error_na)
     - -33.4
     - -49.8
     - 435.1
   * - next N copies (next_residue_error_na)
     - -14.2
     - -11.7
     - -45.3

Runs: ``signoff sim`` of ``cycle`` on commit a774070, copier pairs extracted, the other
blocks on their schematics, about 70 s of CPU time a run. Commit 1a64927, whose bench
also strobed both comparators on the sense nodes, gave -34.3, -49.4 and 437.5 nA and
-13.9, -11.6 and -45.3 nA in twice the time. ``adc10`` at ff_hot on the same circuits converts the five
inputs and the 39.05 uA word after the 6-bit word to 24, 267, 523, 778, 1005 and 1006
(7 LSB), against 24, 263, 519, 775, 999 and 999. Each P copy of the first residue
errs by +435 nA while it drives, which is +218 nA or 5.6 LSB at the input. With the
input sample's N copies and the later cycles, whose copies the master's recovery in
periods 7 and 8 still moves, this makes up the +7 LSB of the 39.05 uA word.

Cause: the master's gate mg jumps by +2.8 mV when its hold switch opens and the pin
is handed to a cell, and its drain moves from 0.209 to 0.258 V on the stand-in. Every
bias mirror follows, so vbn rises by 3.9 mV and vbp falls by 11 mV (about 6 % more
current in the amplifier loads) until the hold ends. The P regulating amplifier sets
the memory drain at its own source-gate voltage, so that drain falls by 3.4 mV
(1.797 to 1.794 V). At ff_hot the P memory has only 0.18 V across it, close to its
linear region, and its held current moves by about 150 nA per mV of drain. With the
copiers' amplifier loads fed from bench bias units instead of refsrc (a probe, not a
design change), the bench of commit 1a64927 gave +53 nA and +13 nA.

Split between copiers and cells: ``adc_range`` at ff_hot with ideal 20 uA and 30 uA
currents (with a soft compliance) in place of the Iref and Ib sink cells, the Iref
source cells and the Ib source, in a copy of the tree that was not kept, gave 0, 25,
1023 and 1006 (7 LSB), and the same bench with the cells gave 0, 26, 1023 and 1006, so
the cells add at most 1 LSB at ff_hot (``signoff sim``, commit be5cacb, the first run
with only those two netlists changed).

Attempts, each in a copy of refsrc that was not kept, ``cycle`` of commit 1a64927 (with
the comparators) at ff_hot unless noted:

.. list-table::
   :header-rows: 1

   * - Change in refsrc
     - residue_error_na
     - next_residue_error_na
     - Result
   * - 4 pF MIM on the master gate mg
     - 117.2
     - -14.9
     - mg no longer jumps, but vbn still drifts during the hold, probably through the
       master drain's shift on the stand-in, which the transfer and bias mirror
       cascodes follow, and the P copies drift upwards by 200 nA over the hold
   * - vbp and vbn ports held by transmission gates (4 and 8 um) opened by hold, with
       1 pF on each port
     - -569.7
     - 37.1
     - the gates' own charge moves vbn by some 6 mV when they open
   * - vbp and vbn ports held by a single minimum PMOS and NMOS switch opened by hold,
       with 2 pF on each port
     - 30.1 (tt -26.7, ss_cold 9.2)
     - 12.4 (tt -14.5, ss_cold 6.2)
     - meets residue_cycle at every corner, and ``adc10`` at ff_hot gives 22, 264, 520,
       775, 998 and 996 (3 LSB, codes10 met), but the small switches and the large port
       capacitors slow the biases after power-down and after the hold:
       source_recovery 624 ns at ff_hot (limit 400, no recovery at all at tt and
       ss_cold), calsrc_master_p7 -0.43 % at ff_hot and 1.06 % at ss_cold,
       calsrc_master_p9 2.14 % at ss_cold and -0.12 % at tt, calsrc_offset -541 nA at
       ss_cold, and ``adc10`` at ss_cold converts every word wrong (127, 255, 383, 511,
       767 and 127, the input pin at 6.5 mV while it is sampled) after the calibration
       word's power-down

A fourth attempt was kept: a 2 pF MIM on the master gate, half the capacitor of the
first attempt, which with 4 pF had broken calsrc_source at ss_cold (-0.079 %, the
master recovering too slowly for the Iref source's refresh in periods 7 and 8) and cut
the master loop's margin to 57.2 degrees at tt. With 2 pF (commit 35330a6, ``signoff
sim``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - residue_error_na (limit 50)
     - -28.3
     - -50.9
     - 161.6
   * - source_recovery (ns)
     - 210.0
     - 214.0
     - 240.9
   * - ``adc10`` worst (LSB)
     - 3
     - see below
     - 3

``adc10`` at ff_hot converts 10.30, 0.95, 20.30, 30.30, 39.05 and 0.95 uA to 265, 25,
520, 777, 1002 and 25 (3 LSB, 6 LSB on the commit before), and at tt to 263, 24, 518,
774, 996 and 24. Every calsrc row and calsrc_master_p7 and p9 stay met at the three
corners, and loop_pm_refsrc gives 65.5 to 72.6 degrees. The P copies still drift while the master holds, so residue_cycle misses at
ff_hot (162 nA) and by 0.9 nA at ss_cold.

The same drift broke the specification's copy error row, which only the copier
benches judged, with bench bias units and no hold. ``cycle`` now also reads each P copy
as the copier benches read it: each copier's current 1 ns before its gate switch opens,
and the pair's output 60 ns after copier 2's gate opens, which falls in the master's hold
(copy_hold_p, 0.4 %FS). Before the fix it gave -169.8 nA (0.424 %FS) at tt, -24.5 nA at
ss_cold and -304.6 nA (0.762 %FS) at ff_hot, and at the crossings -237.8 nA at ss 85 C
1.62 V, -535.1 nA at ff 85 C 1.62 V and -165.1 nA at ff -20 C 1.98 V (``signoff sim`` of
``cycle`` on commit 2e3052c).

Fix: the copiers' amplifier loads take bias ports of their own, vbpc and vbnc. Each comes
from a small branch of its own, mirrored from the master like vbpa and vbna (two master
units into five vbp devices, and two vbpa units into two vbn devices, 14 uA together),
through a small transmission gate with half-size dummies that hold opens, onto 1 pF, and
then through a power-down gate as on vbp and vbn. offsrc, the mirror feeds and the
threshold replicas stay on the live vbp and vbn. A first version took the held nodes
straight from vbpa and vbna. It met copy_hold_p, but the held nodes' charge, when they
reconnected after the hold and after power-down, reached vbpa and vbna and through them
the Ib source: calsrc_master_p7 at ff_hot went from -0.178 to -0.263 %, source_recovery
from 215 to 241 ns to 300 to 319 ns, and residue_cycle at ss_cold from -51.3 to -53.8 nA.
The branches of their own keep that charge away from vbpa and vbna.

Figures of the fix (``signoff sim`` on the tree of the fix, copier pairs extracted, the
other blocks on their schematics, 2026-12-25):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - copy_hold_error_na (limit 160)
     - -6.5
     - 23.6
     - 19.8
   * - residue_error_na (limit 50)
     - -27.1
     - -48.6
     - 40.2
   * - next_residue_error_na
     - -17.5
     - -11.7
     - 17.7
   * - source_recovery (ns, limit 400)
     - 201.7
     - 219.6
     - 228.5
   * - calsrc_master_p7 (%, limit 0.4)
     - -0.082
     - -0.110
     - -0.188

At the crossings copy_hold_error_na is -9.6 nA at ss 85 C 1.62 V, -22.5 nA at ff 85 C
1.62 V and -25.2 nA at ff -20 C 1.98 V. residue_error_na is -50.1 nA at ss 85 C 1.62 V
(-37.2 nA before the fix), -30.4 nA at ff 85 C 1.62 V and -14.2 nA at ff -20 C 1.98 V, and
``calsrc`` at ff 85 C 1.98 V with high res and cap gives calsrc_master_p7 -0.458 %.
Against run I, the other calsrc figures move by at most 0.0016 % and 0.1 nA, the
threshold trip points by less than 1 nA, and loop_pm_refsrc by at most 0.4 degrees. refsrc
draws 14 uA more, in power-down too (291.3 uA at tt, 73.1 uA in power-down).

In run K (``.ci/run`` of the fix as commit 331a1ef, 2026-12-25, 111 minutes) every row
of cuscycleadc that it measured was met or listed, and residue_cycle and copy_hold_p
were met at every corner. ``adc10`` gave codes10 3, 2 and 1 LSB at tt, ss_cold and
ff_hot, ``adc6`` 0 LSB at every corner and range_recovery 2 LSB. ``adc_power`` at tt did
not finish within its 60 minutes, where it took 25 minutes in run I, so the fix was
reverted.

Cause: ngspice's KLU solver on the metered netlist of ``adc_power``. Cut to its first
2 us, the deck took 63 636 Newton iterations for about 1500 time points (42 a point) on
the fix, against 2614 on the circuits of run I. The same cut of ``adc6``, whose
stimulus is the same up to 2 us and whose top netlist differs only by the block
ammeters, took 2508, and the cut ``adc_power`` with the default solver 2626, or 4582
when run to 2.5 us (2026-12-25, tt, ``signoff sim`` folders of the cut decks, which are
not kept). Merging the nodes of the 27 loop probe resistors of refsrc, offsrc and
calsrc did not help. After power-up the time step fell to about 0.1 ns, and hundreds of
nodes across the glue, the comparators, offsrc and calsrc alternated by a few tenths of
a mV from one point to the next, so the iterations did not converge cleanly rather than
any circuit moving.

Fix: ``adc_power`` keeps the default solver. The other converter benches keep KLU, which
runs them about a quarter faster and converged in run K at every corner. ``signoff sim``
of ``adc_power`` at tt with the default solver (2026-12-25, two runs at once) gave:

.. list-table::
   :header-rows: 1

   * - Circuits
     - power10 (mW, limit 1.8)
     - supply_ratio6 (%, limit 80)
     - refsrc, 10-bit and power-down (uA)
     - Wall time
   * - before the fix (commit 1631409)
     - 1.12634
     - 75.5329
     - 277.3, 59.2
     - 20.2 min
   * - with the fix (commit 98ad9c1)
     - 1.14515
     - 76.5257
     - 291.3, 73.2
     - 22.0 min

On the circuits before the fix, run I gave 1.1219 mW and 75.832 % with KLU, so the solver
moves power10 by 0.004 mW and supply_ratio6 by 0.3 %. The fix adds the 14 uA of the copier
bias branches, which stay on in power-down.

After the loop probe points of refsrc, offsrc and calsrc became kit metal-1 straps (issue
of the ideal resistors below), residue_cycle at ss_cold read -53.386 nA in run L and
-53.125 nA in run M against 50, where the fix alone had given -48.6 nA. The straps did not
cause it. That -48.6 nA was an error of the bench's 1 ns steps, and with steps of at most
0.5 ns the circuits with ideal 1 Ohm probe points give -53.345 nA (residue error at the
slow corner, below). ff_hot, where the fix was needed, stays met (42.25 nA in run L).

Lost word after a 0 uA input at ss_cold with the wider source cell
------------------------------------------------------------------

In run G (clean CI of commit 1cdba32, copier pairs extracted, the other blocks on their
schematics) ``adc_range`` at ss_cold converted 0, 0.95, 45
and 39.05 uA to 0, 0, 1023 and 997: the 0.95 uA word that follows the 0 uA word gave
-1 in every cycle, 24 LSB low, where the same bench had given 21 (3 LSB) before the
merges of this release's last changes. ``adc10``, whose 0.95 uA word follows a 6-bit
word, gave 2 LSB at ss_cold in the same run.

Each change of the merges was undone alone in a copy of that commit and the bench run
again at ss_cold (``signoff sim``, 2026-12-23):

.. list-table::
   :header-rows: 1

   * - Undone
     - Codes
     - Worst (LSB)
   * - glue closing delays (back to 18 um)
     - 0, 0, 1023, 997
     - 24
   * - refsrc mirror units (threshold_mismatch attempt)
     - 0, 0, 1023, 997
     - 24
   * - copier_n dummies and layout
     - 0, 0, 1023, 996
     - 24
   * - every calsrc and offsrc change of branch cal
     - 0, 21, 1023, 998
     - 3
   * - only the wider Iref source cell (memory w=64, cascode w=192 l=1)
     - 0, 21, 1023, 996
     - 3
   * - every calsrc change but the wider source cell
     - 0, 0, 1023, 997
     - 24

So the wider Iref source cell alone loses the word. The cell copied in the 0 uA word
serves the next word, and the larger memory and cascode slow its refresh loop. The
likely mechanism is that the cell does not settle within its two periods when the sink
cell it copies was refreshed while the residue was below range, but the run was not
repeated with the cell's currents saved, so that is not yet shown.

Status: the circuits of run G keep the wider cell, which meets
calsrc_source_compliance, calsrc_source and calsrc_source_mismatch. range_recovery
at ss_cold is listed in signoff/pending. Undoing the cell brings the word back but
makes calsrc_source_compliance miss again at ff_hot (-0.155 %), so the repair must
keep the compliance and settle the refresh, for example with the cell's sampling loop
made faster for the larger memory.

Calibrated cells at the bus voltage of a 10 uA sample
-----------------------------------------------------

``calsrc`` now delivers each held cell into a bus at the sense node of a copier core
that samples 10 uA (the N and P cores of refsrc, fed by 10 uA bench sources), in the
first period of the Ib sink and of the second Iref pair, and compares it with the same
hold at vdd/2. The buses sit at 0.613 and 1.268 V at tt, 0.653 and 0.922 V at ss_cold,
0.570 and 1.623 V at ff_hot. Figures from ``signoff sim`` on 2026-12-23, commit
15e757a of branch calr5:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - calsrc_sink_compliance
     - -0.004 %
     - -0.002 %
     - -0.009 %
     - 0.1 %
   * - calsrc_source_compliance
     - -0.018 %
     - -0.015 %
     - -0.155 %
     - 0.05 %
   * - calsrc_offset_compliance
     - -0.37 nA
     - -0.41 nA
     - -0.95 nA
     - 10 nA

Cause of the miss: at ff_hot the P regulating amplifier holds the memory drain only
0.2 V below vdd, so the memory of the Iref source cell is close to its linear region.
Its drain moves by 1 mV when the bus moves from 0.99 to 1.62 V, and that is worth
31 nA. A wider or lower-current amplifier raises the drain and makes it worse.

Attempts, none kept (DC sweeps of the cell predicted the compliance figures within
0.01 %):

- Cascode w=96 l=1 and amplifier halves w=64 l=2: compliance -0.007, -0.024 and
  -0.039 %, but the source cell then held +0.273 % at ss_cold (calsrc_source), and
  -0.045 % at ff_hot. The cascode gate ended at 0.21 V at ss_cold, where the
  amplifier load leaves saturation, and the memory gate was still moving 0.15 mV in
  the last 12 ns of the refresh.
- Cascode w=192 l=0.75 with the same amplifier, which keeps that gate at 0.27 V:
  compliance -0.012 % (ss_cold) and -0.045 % (ff_hot), but the source cell held
  +0.285 % at ss_cold. The larger loads on the memory drain and the cascode gate slow
  the regulating loop inside the sampling loop, so the refresh no longer settles.

The bus figures include two transmission gates, which drop about 80 mV at ss_cold, so
there the cell's output sits near 1.0 V and its cascode has less than 0.1 V across it.
Lowering the memory drain therefore trades the ff_hot figure against the ss_cold one.
Two load units on the amplifier (memory drain 43 mV lower at ff_hot) gave -0.113 % at
ff_hot and -0.054 % at ss_cold in the DC sweep, so the drain was left where the
amplifier of the P copier puts it.

Fix (kept): the memory is twice as wide (w=64 l=1), so that it is further from its
linear region with the same 0.2 V, and the cascode is w=192 l=1, whose longer channel
raises the loop gain at 0.15 V and whose width keeps the cascode gate at 0.28 V at
ss_cold. The amplifier and its load are those of the P copier. Figures from
``signoff sim`` on the working tree of branch cal, 2026-12-23:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - calsrc_source_compliance
     - -0.009 %
     - -0.011 %
     - -0.046 %
     - 0.05 %
   * - calsrc_source
     - -0.002 %
     - 0.013 %
     - -0.036 %
     - 0.05 %
   * - calsrc_droop
     - 2.1 nA
     - 2.1 nA
     - 3.8 nA
     - 5 nA
   * - loop_pm_calsrc
     - 62.4 deg
     - 63.3 deg
     - 58.2 deg
     - 55 deg

The memory gate of the source cell now settles at ss_cold by 1200 ns, 50 ns before its
switch opens, and sits at 0.91 V instead of 0.86 V, which gives the PMOS gate switch
more drive (see "Calibrated cells in mismatch"). The source error moved towards
negative values at ff_hot because the wider memory holds its gate higher there, where
the switch carries more channel charge. Every other row of ``calsrc`` is unchanged.

Variants that were not kept: a cascode of w=288 l=1.5 (-0.034 % at ff_hot) left the
refresh unsettled at ss_cold (calsrc_source -0.172 %), a memory of w=96 drooped by
6.8 nA at ff_hot, and the kept sizes with two load units on the amplifier gave
-0.040 % at ff_hot but -0.041 % at ss_cold, with the source cell at -0.045 % at ff_hot.

P side trip points early at ff_hot with the drawn pairs
-------------------------------------------------------

``threshold`` at ff_hot gave P trips of 33.66 and 24.06 uA (1.34 uA against the 1 uA
of threshold_systematic) with both copier pairs extracted, while the schematic pairs
gave 0.26 uA there and the drawn pairs met the row at tt (0.56 uA) and ss_cold. The
smaller gate switch and the standard-threshold dump PMOS of copier_n left the figure
unchanged (1.3446 uA, ``signoff sim`` on the working tree of that change, 2026-12-23).

Cause: the memory drain of the drawn P copier sat 20 mV closer to vdd than that of the P
replicas. With the threshold bench's deck run by hand at ff_hot (commit 1b5b4ca), the
extracted copier held x1 at 1.796 V while both P replicas held 1.776 V. The layout draws
the regulating amplifier as sixteen 4 um fingers and the cascode as twelve, but the
replicas used the single wide devices of the schematic, and the narrow fingers have
another threshold voltage. At ff_hot the memory is close to its linear region (about
0.18 V across it), so the lower drain voltage took about 1.3 uA from the copier at a
given gate voltage and the sense node crossed each threshold early. The settling of the
sense node after the input switches connect was not the cause: the latch node followed
sns_p within 0.1 mV before every strobe.

Fix: the P replicas of refsrc write the regulating amplifier and cascode finger by
finger, as drawn, in a subcircuit of their own (the feeds and mirror inputs keep
theirs). ``signoff sim`` of ``threshold`` on commit 4d9be2a of branch thresh,
2026-12-23, copiers extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - N 35 uA
     - N 25 uA
     - P 35 uA
     - P 25 uA
     - threshold_error_ua
   * - tt
     - 35.138
     - 24.740
     - 35.243
     - 24.843
     - 0.260
   * - ss_cold
     - 35.123
     - 24.724
     - 35.228
     - 24.826
     - 0.276
   * - ff_hot
     - 35.140
     - 24.741
     - 35.255
     - 24.856
     - 0.259

Trips are in uA. ``sources`` on the same commit kept every row (source_recovery 210,
197 and 233 ns at tt, ss_cold and ff_hot), and ``loop_refsrc`` gave 66.7, 72.1 and
65.5 degrees, the worst now the 25 uA P replica's regulating loop. The replica core
also stands in for the P copier core in ``sources``, ``calsrc`` and ``loop_offsrc``.

Sampling amplifier of the Iref sink cell out of headroom at 1.62 V
-------------------------------------------------------------------

With the sampling amplifier tail raised to 20 uA, ``calsrc`` at ff, 85 C and 1.62 V
(``--corner ff_hot --at vdd=1.62``) held the sink cell 3.38 % low, where the 16 uA
tail had given 0.22 %. The cell's drain sat 40 mV below the pin reference, so its
cascode had 20 mV across it.

Cause: the plus device of the input pair was in its linear region. Its source (the
tail node) sat at 0.95 V and its drain at the diode of the regular-threshold NMOS
mirror, 0.72 V, while it needs about 0.3 V. The headroom is the input voltage plus
the PMOS threshold less the NMOS gate voltage, so a wider pair does not help.

Fix: the mirror is of low threshold (w=8 l=4). The same crossing then gives 0.078 %.
Figures of ``calsrc`` at the crossings, on the working tree of branch cal, 2026-12-23,
against those of the 16 uA tail in the crossings table (commit c78e298):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Sink cell
     - Before
     - Ib at period 7
     - Before
   * - ss 85 C 1.62 V
     - -0.062 %
     - 0.196 %
     - -0.418 %
     - -0.384 %
   * - ff -20 C 1.98 V
     - -0.093 %
     - -0.090 %
     - -0.026 %
     - -0.021 %
   * - ff 85 C 1.62 V
     - 0.078 %
     - 0.224 %
     - -0.200 %
     - -0.178 %
   * - ss -20 C 1.62 V RC low
     - 0.016 %
     - 0.017 %
     - -0.022 %
     - -0.027 %
   * - ff 85 C 1.98 V RC high
     - -0.106 %
     - 0.008 %
     - -0.503 %
     - -0.467 %

The two sink misses of the crossings become one smaller miss, and the Ib source at
period 7 now misses at ss 85 C as well as at ff with high RC. The Ib disturbance
grows with the sampling tail. It is not the charge of the tail gates, because
units of a quarter of the area gave -0.426 % at ss 85 C, nor the pull-down of the
tail node when the amplifier turns off, because a floating tail node gave -0.430 %.
At ss 85 C the master's memory gate is 67 uV (16 uA tail) and 75 uV (20 uA) short of
its period 4 value at the end of period 7, so the row measures the master's own settling
after its hold, which the larger tail slows by about 9 nA of Ib.


Empty cells served the first valid words
----------------------------------------

One calibration word refreshed only cells b. Cells a served that word while they held
nothing, so the steering drove their outputs to the rails, and they served the second
valid word after one refresh from that state, which did not settle at ss_cold. In run G
``adc_range`` at ss_cold converted 0, 0.95, 45 and 39.05 uA to 0, 0, 1023 and 997
(24 LSB), and four other DC inputs put the second valid word of ``adc10`` 11 LSB low.

Cause: the calibration word was an ordinary word, so half of the cells served it empty
and were then refreshed from a rail.

Fix: the calibration word refreshes both cell sets, cells b in periods 5 to 10 and
cells a in periods 13 to 18, with the word toggle in period 12. A new coarse input
``cal`` is high through the calibration word and from power-up, and the glue holds every
cell steering switch open while ``cal`` or ``pd`` is high, so the cells sit on their
dumps in the calibration word and in the 6-bit power-down. The copiers stay parked and
the input and the Ib source stay on their dumps in the calibration word until the N
preset of its period 20, so no cycle runs away without the cells. The second refresh
set first sat in periods 12 to 17, where rf3 overlapped the Ib source's use on bus_p
in period 16; it moved to the even cycles 6 to 8 (design review, review of the
calibration word, Y1).

Codes at ss_cold after the fix (``signoff sim`` of commit edf2141, copier pairs
extracted):

refsrc biases left on through the 6-bit power-down
--------------------------------------------------

``adc_power`` at tt on commit be5cacb gave power10 1.108 mW and supply_ratio6 79.5 %,
within 0.5 % of the 80 % limit where the plan budgets 65 %. ``sources`` gave 123 uA for
refsrc in power-down (refsrc_idd_pd_ua).

Cause: pd switched off the threshold replicas, their feeds and the bias ports vbp and
vbn, but not the chain behind them. The transfer mirror (20 uA) kept feeding pg, and the
N mirror input (20 uA) kept feeding ng, though nothing used either in power-down. The
input dump source (10 uA) kept running, and the regulating amplifiers of the mirror
inputs and of the four replica feeds (2 uA each) took their loads from the always-on
vbpa and vbna, so each still drew its load current through its own power-down clamp.

Fix: in power-down a transmission gate opens the transfer mirror's output, and the
cascodes of the P and N mirror inputs and of the N feed are switched off, so pg and ng
float at their operating points and every feed restarts from there when pd falls. The
input dump source shares its cascode gate with the P mirror input and stops with it.
The amplifier loads of these regulated cascodes and of the replica feeds now come from
the gated ports vbp and vbn. The transfer amplifier now compares the always-on vbpa
branch (db) with the master drain instead of the transfer mirror (da), so the shared
cascode gate stays regulated while the mirror is open. Both branches are four master
units under the same cascode gate at 20 uA, so da still follows the master drain.

What stays on is what the calibrated cells and the next word need: the master with its
amplifier and the pin reference vpin, the transfer amplifier, and vbpa and vbna, which
bias the regulating amplifiers of the held cells. refsrc draws 58.9 uA in power-down at
tt (52.4 uA at ss_cold, 69.2 uA at ff_hot).

Figures of ``signoff sim`` on commit c92674b, 2026-12-23:

Ib source output resistance at the P sample
-------------------------------------------

The Ib sink cell copies the Ib source at the refresh node ibr, which sits at the
sampling voltage of the cell (0.71 to 0.77 V over the corners), while the converter uses
the source on bus_p at the voltage of the P sample. That voltage is 1.27 V at tt, 0.92 V
at ss_cold and 1.62 V at ff_hot for a 10 uA sample, and 1.11, 0.79 and 1.41 V for 48 uA.
The old ``calsrc`` read the source on a bus at vdd/2 and could not see the difference.
With the new bench (next entry), the old Ib source at ff_hot gave an Ib sink error of
47.7 nA at the 10 uA sample and 21.8 nA at 48 uA, against 10 nA.

Cause: the regulated cascode of the source did not regulate at the P sample. Its
amplifier holds the memory drain one amplifier vsg below vdd, which is 0.56 V at ss_cold
and 0.20 V at ff_hot. At ss_cold that leaves the cascode 80 mV at the 10 uA sample,
below its vdsat of 110 mV, and at ff_hot the memory sits at its own vdsat (0.20 V) with
the cascode again in its linear region. A longer, wider cascode, wider memory units and
a longer amplifier each helped at one corner only, because the amplifier's vsg moves
the wrong way across the corners for the headroom that each corner needs.

Fix: the amplifier is a regular-threshold P device that senses the memory drain through
a low-threshold N follower (offsrc_sreg in ``circuits/offsrc.sp``), so the memory drain
sits at the difference of the two gate voltages, 0.42 V below vdd at ss_cold, 0.33 V at
tt and 0.22 V at ff_hot. The cascode is w=192 l=1 instead of w=48 l=0.5, and the
amplifier load is a 2 uA unit at l=4. The P mirror input uses the same circuit. With
the new circuit on the source alone the two memory drains sat up to 0.14 V apart, and
the Ib source moved from 30.31 to 30.96 uA at ff_hot and from 29.96 to 29.54 uA at
ss_cold; with both, Ib is 30.16, 29.96 and 30.36 uA at tt, ss_cold and ff_hot, as
before. The two followers add 4 uA, which power-down removes with vbn. The mirror units
are unchanged.

The output resistance below is that of an ac analysis at 1 Hz of refsrc and offsrc
alone, with the source steered onto a bus held at each P sample voltage. The voltages
come from the P copier core of refsrc sampling 10 and 48 uA at that corner. A dc sweep
of the same circuit gives 1.9 GOhm at ss_cold and 76 MOhm at ff_hot from the change of
the source current between the two voltages, and at ff_hot a source current at the
10 uA sample 5.0 nA below that at 0.71 V, where the Ib sink samples it (54.5 nA
before).

.. list-table::
   :header-rows: 1

   * - Bench
     - Inputs (uA)
     - Codes
     - Ideal
     - Worst (LSB)
   * - ``adc_range``
     - 0, 0.95, 45, 39.05
     - 0, 24, 1023, 996
     - 0, 24, 1023, 999
     - 3
   * - ``adc10``
     - 10.30, 0.95, 20.30, 30.30, 39.05, 0.95
     - 262, 24, 517, 773, 997, 24
     - 263, 24, 519, 775, 999, 24
     - 2

``adc10`` now converts 10.30 and 0.95 uA as its first two valid words, so both cell
sets serve a judged 10-bit word right after the calibration word, and 0.95 uA again
after a 6-bit word. At ff_hot the same commit gave 2, 26, 1023 and 1005 in
``adc_range``: range_recovery is met (6 LSB, 7 in run G), but the 0 uA word, now served
by cells a after their refresh from empty, converts to 2 where the row range_low asks
for 0. Its digits are -1 for eight cycles and then 0, so the residue climbed off the
bottom of its range, which an input-referred error of about +1.5 LSB does at that
input. The 0.95 and 39.05 uA words are 2 and 6 LSB high, as in run G, which is the
offset at ff_hot of the residue cycle (code errors at ff_hot).

   * - Figure

   * - Corner
     - Before, 10 uA
     - Before, 48 uA
     - After, 10 uA
     - After, 48 uA
   * - tt
     - 37 MOhm
     - 168 MOhm
     - 596 MOhm
     - 1.56 GOhm
   * - ss_cold
     - 29 MOhm
     - 148 MOhm
     - 1.90 GOhm
     - 2.14 GOhm
   * - ff_hot
     - 3.2 MOhm
     - 18 MOhm
     - 20 MOhm
     - 241 MOhm

Attempts, each in the same ac or dc run of the source alone (Rout at the 10 uA sample at
tt, ss_cold and ff_hot):

- Cascode w=192 l=1 alone: 193, 136 and 21 MOhm (dc).
- That cascode with memory units of twice the width and amplifier halves of w=64 l=2:
  243, 78 and 64 MOhm (dc). The ss_cold figure falls because the amplifier's vsg there
  grows.
- A regular-threshold N follower in place of the low-threshold one: 0.44 GOhm, 1.2 GOhm
  and 32 MOhm (dc), with the memory drain only 91 mV below vdd at ff_hot.
- The kept circuit with a cascode of w=288 l=1.5: 821 MOhm, 2.8 GOhm and 20 MOhm (ac),
  but ``sources`` at ss_cold gave a source_recovery of 425 ns against 400 ns, because the
  larger cascode gate slews from vdd on the 2 uA load after power-down.

Status: the output resistance is at least 1 GOhm at ss_cold and at tt for the 48 uA
sample, but 596 MOhm at tt for the 10 uA sample and 20 to 241 MOhm at ff_hot, so the
1 GOhm of the plan is not met there. At ff_hot and 1.62 V the bus leaves 0.36 V to the
source, which the memory (vdsat 0.20 V at 30 uA), the cascode and the switch must
share, and no cascode is saturated there by a wide margin without a memory of lower
current density, which slows the recovery after the master's hold (see "Ib source"
above). The Ib sink error that the review asked for is met at every corner (next entry),
and so are the source's own rows: ``loop_offsrc`` gives 66.5, 62.9 and 69.0 degrees at
tt, ss_cold and ff_hot (the source loops 66.5, 62.9 and 71.0 degrees), source_recovery
210, 221 and 232 ns. Runs: ``signoff sim`` on commit 4e0f373 of branch cal, 2026-12-24.
``adc10`` at ff_hot on commit 9fa6bd6 (copier pairs extracted) converted the six judged
words to 24, 267, 522, 778, 1006 and 1005, a worst error of 7 LSB as before, so the
output resistance of the Ib source is not the cause of the codes10 miss at ff_hot.

calsrc from a supply ramp, with cells refreshed from empty
----------------------------------------------------------

``calsrc`` started from an operating point that converged only through the transient
fallback of ngspice, so the state of every cell before its first refresh was whatever
that fallback left. The converter starts from a supply ramp, after which the bench
currents have lifted the idle nodes through junctions, with an empty P cell near
vdd + 0.37 V.

Change: the bench ramps vdd from zero in 200 ns with the reference current present from
the start. Every cell stays on its dump from the ramp on. Cells b refresh from that
empty state from 750 ns, serve for two periods, in which the empty figures are read,
refresh again from their held currents from 2750 ns, and then serve for five periods as
before. The Ib sink is compared with the Ib source on a bus at the P sample of 10 uA
and of 48 uA (a second P core of refsrc samples 48 uA), and the worse of the two is the
figure. The master's rows are read in the second refresh, 2.5 us after the ramp.

Three traps of the new bench:

- The bench currents into the copier cores that set the bus voltages must start after
  the ramp. A 48 uA sink into a P core without supply pulled its node to -141 V, and the
  run took 170 s.
- With the old tolerances (vntol=1e-8, abstol=1e-14) the ramped bench took 150 s at tt,
  with about eight Newton iterations at each time point where the old bench needed
  three. vntol=1e-7, abstol=1e-13 and reltol=3e-5 cut the iterations to 23 000 and moved
  no figure by more than 0.001 % or 0.01 nA, the droop by 0.3 nA. A vntol of 1e-6, or
  device bypass, moved the droop figure from 2.3 to 7 or 9 nA, and steps of up to 2 or
  4 ns instead of 1 ns saved little.
- The gates of offsrc's bus_n switch were left floating in the bench, as they were in
  the old one. Tied off, they moved the droop figure from 1.9, 2.5 and 3.3 nA to 1.0,
  1.3 and 0.7 nA at tt, ss_cold and ff_hot and no other figure by more than 0.2 nA or
  0.003 %. The droop is read as a change of about 0.1 nA over four periods, so it is
  close to the resolution of the run.

Figures of ``signoff sim`` on commit 4e0f373 of branch cal, 2026-12-24:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - source_recovery
     - 220.7 ns
     - 213.9 ns
     - 250.5 ns
     - 400 ns
   * - master_startup
     - 10.03 uA
     - 10.00 uA
     - 10.52 uA
     - 9.5 uA
   * - master_startup_pin
     - 0.204 V
     - 0.184 V
     - 0.213 V
     - 0.3 V
   * - loop_pm_refsrc
     - 66.7 deg
     - 72.5 deg
     - 65.5 deg
     - 55 deg
   * - calsrc_master_p7
     - -0.094 %
     - -0.124 %
     - -0.208 %
     - 0.4 %
   * - calsrc_master_p9
     - -0.0004 %
     - -0.0013 %
     - -0.0004 %
     - 0.05 %
   * - threshold_systematic
     - 0.260 uA
     - 0.276 uA
     - 0.259 uA
     - 1 uA

Before the change source_recovery was 209.0 ns at tt (same bench on commit be5cacb) and
197.3 and 231.0 ns at ss_cold and ff_hot (run G). The transfer loop keeps 72 degrees at
every corner, and the worst loop of refsrc is still the 25 uA P replica's.

The converter runs are ``signoff sim`` at tt, copier pairs extracted. ``adc_power`` on
commit 1de3980 gives power10 1.113 mW and supply_ratio6 75.7 % (79.5 % and 1.108 mW on
commit be5cacb), with refsrc at 59.2 uA in power-down. ``adc6`` on commit 1de3980 keeps
every code (1, 16, 32, 48 and 62, code_error6_lsb 0), and ``adc10`` on the same commit
gives code_error10_lsb 1, with the 0.95 and 39.05 uA words that follow a 6-bit word at
24 and 998. ``adc6`` at ff_hot on commit 1de3980 gives 1, 16, 32, 48 and 63
(code_error6_lsb 1, as in run G). Neither converter bench was run at ss_cold, and
``adc10`` was not run at ff_hot.

Status: supply_ratio6 is met with 4.3 % of margin, still above the plan's 65 %. The
supply current of each block is in the README. In power-down the largest part is now
calsrc (129.5 uA), whose cells all sit on their dumps, then refsrc (59.2 uA) and the
glue (19.9 uA).

   * - calsrc_empty_gain
     - -0.038 %
     - -0.050 %
     - -0.063 %
     - 0.1 %
   * - calsrc_empty_source
     - -0.004 %
     - 0.012 %
     - -0.038 %
     - 0.05 %
   * - calsrc_empty_offset
     - -3.40 nA
     - -1.09 nA
     - -3.83 nA
     - 10 nA
   * - calsrc_gain
     - -0.029 %
     - 0.013 %
     - -0.066 %
     - 0.1 %
   * - calsrc_source
     - -0.004 %
     - 0.014 %
     - -0.039 %
     - 0.05 %
   * - calsrc_offset, 10 uA sample
     - -3.23 nA
     - -1.05 nA
     - -0.98 nA
     - 10 nA
   * - calsrc_offset, 48 uA sample
     - -3.45 nA
     - -1.17 nA
     - -3.95 nA
     - 10 nA
   * - calsrc_droop
     - 0.9 nA
     - 1.3 nA
     - 0.6 nA
     - 5 nA
   * - calsrc_master_p7
     - -0.094 %
     - -0.119 %
     - -0.210 %
     - 0.4 %
   * - calsrc_master_p9
     - -0.0004 %
     - -0.0014 %
     - -0.0005 %
     - 0.05 %

The figures of the cells refreshed from empty are within 0.003 % of the old
calsrc_gain and calsrc_source figures, because the old bench also refreshed its cells
from the state the fallback left. Refreshed from their held currents, the cells differ
most at ss_cold, where the Iref sink holds 0.013 % against -0.050 % from empty, so the
first refresh after power-up is the one to watch (see "Iref sink cell at ss_cold"). The
compliance rows are within 0.002 % or 0.1 nA of their old figures and the pin voltage
within 0.4 mV. ``loop_calsrc`` gives 57.7, 62.7 and 58.2 degrees, as before.

Over 30 seeds at ss_cold (``signoff sim`` with 30 samples, commit 4e0f373) every
mismatch row of the cells is met:

.. list-table::
   :header-rows: 1

   * - Row
     - Least
     - Greatest
     - Limit
   * - calsrc_empty_gain_mismatch
     - -0.063 %
     - -0.026 %
     - 0.1 %
   * - calsrc_empty_source_mismatch
     - -0.028 %
     - 0.032 %
     - 0.05 %
   * - calsrc_empty_offset_mismatch
     - -2.65 nA
     - 1.26 nA
     - 10 nA
   * - calsrc_gain_mismatch
     - -0.001 %
     - 0.030 %
     - 0.1 %
   * - calsrc_source_mismatch
     - -0.027 %
     - 0.036 %
     - 0.05 %
   * - calsrc_offset_mismatch
     - -2.67 nA
     - 1.24 nA
     - 10 nA

The Ib source spans -2.20 to 2.34 uA at three sigma (calsrc_ib_abs, 2 uA), against
-2.99 to 2.83 uA before. Note that the seeds draw other devices whenever a device is
added ahead of the cells in the netlist. On commit a3bb9c5, whose offsrc had two devices
fewer, the same 30 seeds put one Iref source cell at 0.061 % (refreshed from its held
current) and 0.058 % (from empty) against 0.05 %, with the rest within -0.026 and 0.044 %.
In that seed the memory gate had settled to 1 uV 100 ns before the gate switch opened,
so the error is the cell's own copy error and not its settling. calsrc_source_mismatch
is therefore as close to its limit as the earlier draws showed (see "Calibrated cells
in mismatch").

The bench now runs 5.5 us instead of 3.25 us and refreshes every cell twice. One tt run
took 72.8 s of CPU against 48.5 s for the old bench and circuits, both run at the same
time on a loaded machine (ngspice alone, 2026-12-24), so it costs about 1.5 times the
old one, about 0.7 CPU minutes on a free core.


Ib source and comparator trips against the RSD redundancy
---------------------------------------------------------

The thresholds sit at fixed currents (25 and 35 uA), so a residue leaves its range when
the comparator's trip error and the Ib source's absolute error together pass the 5 uA of
RSD redundancy. Over the 30 seeds at ss_cold of run H the trip points have these means
and sigmas (uA), and the Ib source has a mean error of -0.13 uA and a sigma of 0.64 uA
(``calsrc`` over 30 seeds at ss_cold, ``signoff sim`` of commit 1dbb677, the same
circuits):

.. list-table::
   :header-rows: 1

   * - Trip
     - -20 C
     - 85 C
     - Three sigma with the Ib source, -20 C
   * - N 35 uA
     - 34.72, 1.07
     - 34.83, 0.74
     - 3.7
   * - N 25 uA
     - 25.02, 0.80
     - 25.02, 0.68
     - 3.1
   * - P 35 uA
     - 35.12, 1.26
     - 35.10, 1.01
     - 4.2
   * - P 25 uA
     - 24.88, 1.09
     - 24.96, 0.87
     - 3.8

The last column adds the two sigmas in quadrature, since the trip and the Ib source
come from different devices. With the means (at most 0.28 uA of trip and 0.13 uA of Ib)
the worst case, the P 35 uA trip at -20 C, reaches about 4.5 uA, inside the 5 uA of
redundancy with 0.5 uA to spare, although the rows threshold_mismatch_* and
calsrc_ib_abs, which hold each part to its own share (2.5 and 2 uA), miss.

Iref source cell in one mismatch seed after the merges
------------------------------------------------------

In run H (clean CI of commit 5180685) calsrc_source_mismatch missed: one of the 30 seeds at
ss_cold held the Iref source cell 0.0564 % off the Iref sink cell against 0.05 % (sample
15), where run G gave 0.047 % at worst. The same seed set on commit a3bb9c5, with two
devices fewer in offsrc, gave 0.061 % in sample 28.

Cause: not found. The memory gate of the failing seed has settled, so it is the cell's own
copy error, and the new Ib source devices redraw which seed lands at the edge.

Status: no repair tried; listed in signoff/pending.

Iref source cells short after the calibration word
--------------------------------------------------

With its supply ramped from zero over 1 us, the calibration word at 2.5 us, the
reference at 20 MOhm and 1 pF and the input at 20 MOhm and 2 pF, ``adc10`` at ss_cold
converted 39.05 uA in the first valid word to 1023 (ideal 999), 24 LSB high. Both Iref source
cells held about 12 % too little, so every odd cycle with d = +1 left the P sample 2.4 uA
high until the residue left the redundancy range. The same word read 997 with the old
bench conditions (200 ns ramp, calibration word at 2 us, 0.5 pF and 1 pF), and every
earlier first valid word was 10.30 uA or less, whose early odd cycles never steer the Iref
source onto bus_p.

Cause: the calibration word refreshes the Iref source cells from empty, and power-up
leaves their memory gates near 1.93 V, above vdd. In the two periods of rf2 the gate
slews down by about 1 V while the cascode stays off, because the regulating amplifier,
whose input sits low, holds the cascode gate at 1.46 V. The loop takes over only about
250 ns into the refresh, swings the gate down to 0.836 V and is still ringing when the
gate switch opens. Both cells then held 0.9158 and 0.9161 V, where an ordinary refresh
gives 0.9100 V. The bench conditions only move the start state: after the 200 ns ramp the
cascode gate started at 1.3 V and the loop settled with 40 ns to spare. Runs: ngspice on
the ``adc10`` deck cut to the calibration word and one word of 39.05 uA, at ss_cold, on the
tree of commit 2669b6a, copier pairs extracted and the other blocks from their schematics.

Fix: in the calibration word rf2 is high for four periods, 7 to 10 for cells b and 15 to
18 for cells a, beside the Ib sink refresh. Ordinary words keep rf2 in periods 7 and 8,
where each cell starts from its own held current. In the cut deck the first word then
read 1000 and both cells held 0.9102 V. ``adc10`` keeps the new bench conditions and
converts 39.05 uA as its first valid word, so codes10 judges this case at every corner.
Whole ``adc10`` at ss_cold (``signoff sim``, nominal, copier pairs extracted): with the
schedule of commit 2669b6a the first valid word read 1023 and codes10 gave 24 LSB; with
the four-period rf2 the judged words read 999, 24, 262, 518, 773, 996 and 24 (ideal 999,
24, 263, 519, 775, 999 and 24), 3 LSB at worst.
In run I (``.ci/run`` of commit a36d24d) the first valid word read 1001, 999 and 998 at tt,
ss_cold and ff_hot, and codes10 gave 2, 3 and 2 LSB.

CI stopped at its 120 minutes
-----------------------------

The CI run of the landing after run I was stopped at 7200 s while ``signoff run`` of
signoff/cuscycleadc.toml was still simulating; the copier pair configurations had passed.
It printed ``-j 4``, so the machine had at least four cores and ran four simulations at
once.

Cause: ``make test`` needed 959 core-minutes in run I. Every bench ran about three times as
long as in run H, and this machine still does: ``threshold`` at tt alone took 141 s of CPU
time on 2026-12-25 against 52 s when the four-at-once limit was set. The copier_p
configuration's three runs took 78 s on the CI machine and 72 s in run I, so that machine
is no faster. Of the 946 simulation minutes of run I, 198 went into the 60 mismatch runs
of ``threshold`` and 78 into the 30 of ``calsrc``, sweeps of the project's own rows.

Fix: those eleven rows (four three-sigma trip points, calsrc_ib_abs and six calsrc rows)
run in ``make sweeps`` from sweeps/mismatch.toml, outside CI, as the specification has
longer sweeps run; CI keeps the copier pairs' mismatch rows and both benches at the signed
corners. ``make test`` runs one simulation a core instead of at most four, and prints
signoff/pending before it signs off. The CPU time that remains is still over the 200
core-minutes that a 2-core machine needs; the figure is in the README and in
signoff/pending (ci_cpu).

Run J (``.ci/run`` of commit 2e3052c) then ended with SIGNOFF FAIL, because its three
``adc10`` runs were stopped at their 60-minute limit: for most of the run the machine
also ran run K and single-bench runs, 10 to 18 simulations on 8 cores. Alone with eight at
once ``adc10`` took 50.1 to 53.3 minutes in run I and 47 to 50 in run K, so the limit left
little room. The converter benches now have 110 minutes. signoff starts runs in the order
of the rows, and in run K the two ``adc_range`` runs (about 25 minutes each) started
80 minutes into the spec check, after every short bench; the range rows now come first
among the project's own rows.

Step options tried on a 10 us cut of ``adc6`` at tt (calibration word and the first 6-bit
word; ngspice on the run deck of run I, CPU seconds on one core, 2026-12-25), against 406 s
with the bench's own options:

.. list-table::
   :header-rows: 1

   * - Added option
     - CPU
     - Registered decisions against the bench's own options
   * - abstol=1e-10, vntol=1e-5
     - 392 s
     - all equal
   * - reltol=2e-3
     - 309 s
     - all equal in the cut; not tried on whole runs, not kept
   * - chgtol=1e-13
     - 253 s
     - four decisions of the calibration and 6-bit words changed, not kept

In the copier benches the held-noise analysis costs nothing measurable (48 s of CPU with
and without it, ``copier_n`` at ss_cold, -20 C, seed 1); the 1 ns step limit over the
4.8 us transient sets their time.

Ideal resistors at the loop probe points
----------------------------------------

refsrc (19), offsrc (6) and calsrc's Iref sink cell (2) each had their loop probe points
drawn as ideal 1 Ohm resistors, in the gate lines where ``loop_refsrc``, ``loop_offsrc``
and ``loop_calsrc`` break the loops. A product netlist takes its resistors from the kit.

Cause: the probe points were written as bench elements inside the circuits.

Fix: each probe point is a kit metal-1 resistor, w=0.14 and l=1 (about 1.2 Ohm at tt),
a short strap in the gate line, and the loop benches still break each loop across it.
``make unit`` fails on any R element in circuits/ that names no resistor model of the
kit (tests/test_circuit_elements.py); on the netlists before the fix it lists the 27.
The three loop benches at tt moved by at most 0.01 degree against the 1 Ohm resistors:
loop_pm_refsrc 66.2988 against 66.2989, loop_pm_offsrc 66.5448 and loop_pm_calsrc
62.4254 against 62.4255 (``signoff sim`` on commit 98ad9c1 and on this change,
2026-12-25). The kit's model line of the metal resistor carries a parameter (tref)
that ngspice ignores with a warning in every run that holds refsrc, offsrc or calsrc.
With the bench's 1 ns steps residue_cycle at ss_cold went from -48.6 to -53.1 nA with the
change, but with 0.5 ns steps the circuits before and after it agree within 0.3 nA
(residue error at the slow corner).

P regulating loops under 55 degrees at 85 C
-------------------------------------------

``loop_copier_p`` biases the drawn P pair from bench units of 2 uA and loads its bus with
copier_n alone, and it runs at the three signed corners. ``loop_copier_p_top`` measures
the same loops (sampling and regulating, 10 and 50 uA, both copiers) with the pair
biased from refsrc and with every block of the top netlist on both buses: copier_n,
offsrc, calsrc, both comparators and the wire loads, with the glue's outputs as DC
sources. The states are those of a full-scale word's first residue cycle with d = +1:
P1 samples in period 3 with N1 and N2 driving bus_p, the Ib source and an Iref source
cell steered onto it, P2 samples in period 4, the pair drives bus_n in period 13, and P1
samples again in period 11. Each held gate is tied through 1 MOhm to the voltage that its
own sampling or refresh state left, and a small bench current on bus_p trims what the
P copier samples to the level. Loops 3 and 4 (driving, and on the dump) see no bus_p
load, and loop 3 is taken in period 13, not while the master holds in period 5.
Rows loop_pm_copier_p_top (signed corners) and loop_pm_copier_p_hot (tt and ss with res
and cap high, 85 C, 1.62 and 1.98 V) hold it to 55 degrees.

With the P amplifier loads at 2 uA from refsrc, the worst loop at every corner was the
regulating loop on the dump at 10 uA (``signoff sim`` on commit 9768bde with the bench,
2026-12-25, copier pairs extracted and the other blocks on their schematics, as in every
figure of this entry). The row with loads of 1.9 uA is from run L (``.ci/run`` of commit c81f186,
2026-12-25).

.. list-table::
   :header-rows: 1

   * - P amplifier load
     - tt
     - ss_cold
     - ff_hot
     - tt 85 C 1.62 V
     - tt 85 C 1.98 V
     - ss 85 C 1.62 V
     - ss 85 C 1.98 V
   * - 2 uA
     - 57.36
     - 61.77
     - 57.63
     - 55.49
     - 54.85
     - 55.29
     - 54.59
   * - 1.9 uA (kept, run L)
     - 58.27
     - 62.66
     - 58.65
     - 56.43
     - 55.79
     - 56.22
     - 55.53

Cause: the unity-gain frequency of the regulating loop is the amplifier's
transconductance over the cascode gate's capacitance, and the amplifier, starved in weak
inversion, has a transconductance in proportion to its load current. The second pole is
the cascode's source at the memory drain, which is lowest at 10 uA. At 85 C and 1.98 V
the loads' drains sit highest and carry the most current.

Fix: refsrc's copier bias branch feeds its 4 uA into two vbn devices of 2.1 um against
the loads' 2 um, so each P amplifier load carries 1.9 uA, and the copier benches' bench
units give 1.9 uA too. Load currents tried, each judged at ss 85 C 1.98 V for the margin
and with ``copier_p`` for the listed copy slope (copy_slope_p, -38.41 nA worst, -37.6 nA
at ss_cold at 2 uA):

.. list-table::
   :header-rows: 1

   * - P amplifier load
     - Margin at ss 85 C 1.98 V
     - copy_slope_p at tt, ss_cold, ff_hot (nA)
     - Result
   * - 1.6 uA (four feeds into five devices)
     - 58.64
     - -38.38, -45.12, -18.32
     - ss_cold slope 20 % worse, left out
   * - 1.8 uA (nine feeds into ten devices)
     - 56.52
     - -38.82, -42.18, -24.25
     - ss_cold slope 12 % worse, left out
   * - 1.85 uA (devices of 2.16 um)
     - 56.08
     - -39.04, -41.21, not run
     - ss_cold slope 9.6 % worse, not kept
   * - 1.9 uA (devices of 2.1 um)
     - 55.53
     - -38.03, -39.96, -26.9
     - kept; ss_cold slope 6.3 % worse, the row's worst 4.0 %

The first three are ``signoff sim`` of 2026-12-25 on the working trees of each attempt.
In run L the 1.9 uA loads also gave residue_cycle -26.7, -53.4 and 42.3 nA at tt, ss_cold
and ff_hot, copy_hold_p 0.015, 0.046 and 0.059 %FS, codes10 3, 2 and 1 LSB and codes6
0 LSB. The fix was first taken out again because of the ss_cold residue figure (commit
adaebdb), but run M of that commit, with the loads back at 2 uA, gave -53.1 nA there,
so the figure did not come from the load current (residue error at the slow corner).

Residue error at the slow corner
--------------------------------

residue_cycle reads -53.386 nA at ss_cold in run N against 50 nA. Its figure at ss_cold
moved with changes that leave the circuit as it is, so the bench's steps were checked
first (``signoff sim`` of ``cycle`` at ss_cold, 2026-12-25, copier pairs extracted and the
other blocks on their schematics, as in every figure of this entry):

.. list-table::
   :header-rows: 1

   * - Circuits
     - Steps of at most 1 ns
     - 1 ns, trtol=0.5
     - Steps of at most 0.5 ns
   * - probe points ideal, 1 Ohm (commit 98ad9c1)
     - -48.638
     - not run
     - -53.345
   * - probe points ideal, 1.6 Ohm
     - -53.485
     - not run
     - not run
   * - probe points metal-1, l=1 (commit 7604ec1)
     - -53.386
     - -53.171
     - -53.093

At 1 ns the figure jumped by 5 nA between two circuits that agree within 0.3 nA at
0.5 ns, so the row was never met at ss_cold, and ``cycle`` now takes steps of at most
0.5 ns. That costs about 30 % more CPU time (117 against 90 s at tt) and gives -26.16,
-53.093 and 43.11 nA at tt, ss_cold and ff_hot, and copy_hold_p 0.0153, 0.0454 and
0.0582 %FS (commit 7604ec1 with the new steps, and the same in run P, ``.ci/run`` of
commit 4c1216f).

The bench's error of each P copy splits into what the N pair drove onto bus_p while P
sampled (the sum of both N copies, against what they drew while they sampled) and the
P copy's own error as it drives bus_n. ``signoff sim`` of ``cycle`` on commit 7604ec1 with
the currents and gate voltages read at the ends of the periods, 1 ns steps, in nA:

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - ss_cold
     - ff_hot
   * - N pair driving bus_p
     - -1.9
     - -35.9
     - 21.9
   * - P copy driving bus_n
     - -25.0
     - -17.7
     - 20.3
   * - residue_error_na
     - -26.7
     - -53.4
     - 42.3

At ss_cold each N memory gate moves by -40 uV when its gate switch opens and by a further
-27 uV as its sense node falls from the N sampling voltage (0.842 V) to the voltage at
which it drives bus_p (0.692 V, with bus_p at 0.735 V while P samples 48 uA). With the N
memory's 280 uS that is -18 nA a copy. At tt and ff_hot the sense node rises by 0.22 and
0.54 V instead, and the second step cancels the first or outweighs it.

Cause: the N copies' held gates follow their sense node's swing, about 160 uV a volt at
ss_cold, through the off gate switch (design notes, memory gate coupled to the sense side
of its own switch). The swing runs from the N sampling voltage to the P sampling voltage,
which follows the supply and the P memory's source-gate voltage, so it changes sign across
the corners, and the dummies, which take out a fixed charge, cannot follow it.

Attempts, with the copier pairs extracted and 1 ns steps (``signoff sim``, 2026-12-25,
working trees of commit 7604ec1 that were not kept). The first three add ideal capacitors
to the memory gates in the bench, as probes:

.. list-table::
   :header-rows: 1

   * - Change
     - residue_error_na at tt, ss_cold, ff_hot
     - Other figures
     - Result
   * - 0.625 pF on each N memory gate
     - -23.9, -40.9, 44.3
     - not run
     - probe
   * - 1.25 pF on each N memory gate
     - -22.8, -32.7, 47.7
     - not run
     - probe
   * - 1.25 pF on each N gate and 1.5 pF on each P gate
     - -11.3, -29.9, 79.5
     - not run
     - probe, P left alone
   * - N memory MIM 24 by 30 um (1.46 pF), drawn
     - -24.7, -46.2, 42.9
     - -66.5 nA at ss -20 C 1.62 V with low res and cap (-73.8 before), 49.9 nA at ff 85 C
       1.98 V with high res and cap (48.6 before), copy_slope_n -18.5 nA at ff_hot (-18.0
       before), sampling time constant 26.9 to 28.0 ns at 10 uA and ss 85 C 1.62 V against
       the plan's 25 ns
     - left out
   * - N memory MIM 30 by 30 um (1.8 pF), drawn
     - -23.5, -41.6, 44.7
     - -59.8 nA at ss -20 C 1.62 V with low res and cap, 51.8 nA at ff 85 C 1.98 V with
       high res and cap, copy_slope_n -10.3, -11.6 and -19.9 nA at tt, ss_cold and ff_hot,
       loop_pm_copier_n 73.8, 60.1 and 72.4 degrees, copy_mismatch_n 0.054 %FS worst of
       60 seeds
     - left out

A larger N capacitor divides both steps, and at the signed corners it brings the row
inside its limit. But the kit's MIM capacitance spreads by about 25 % between its low
and high corners (1.78 against 2.23 fF/um2), which at the slow end leaves the row 10 nA
out even at 1.8 pF, while the fast end with high capacitance passes +50 nA, copy_slope_n
at ff_hot comes within 0.2 nA of its limit, and the sampling loop leaves the plan's time
constant (design review, review of the larger N memory capacitor). The crossing ss -20 C
1.62 V with low res and cap gives -73.8 nA on the product, which make crossings had not
run since 2026-12-23.

Status: residue_cycle stays listed, and the crossing is listed as crossing_cycle. The
repair left is structural: hold the N sense node near its sampling voltage while the pair
drives, or cut the gate switch's off coupling to the memory gate.
