Design failures and their fixes
===============================

Each entry is a failure met while the blocks were designed, with its cause and
the fix that was made. Every figure is from the schematic (no block is drawn yet).
Each names the bench and corner that showed it; the runs were ``signoff sim`` of that
bench, or an ngspice run of the copier core alone where the text says open-loop run,
on the tree of the day (2026-12-22), and none of them is repeated in CI except the
rows of the README.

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
