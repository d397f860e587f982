Design failures
===============

Each entry is a failure met while the circuits were designed, with its cause and the fix. Runs named here are hand-run decks of the pump core (ring VCO and five doublers) at fixed VCTRL unless another bench is named.

Ring latched at the typical corner
----------------------------------

The first ring stage pulled its boosted outputs up through a cross-coupled pfet pair, in the manner of a differential cascode voltage switch. At 0.5 V the pfet_01v8_lvt is about 25 times stronger per micrometre than the nfet_01v8_lvt (0.9 uA/um against 21 to 39 nA/um at 0.4 V, typical), so the input pull-downs could not flip the pair and every stage latched. The pull-ups are now gated by the stage input, and the anti-phase is held by a cross-coupled nfet pair of half the pull-down width.

One half of the ring ran and the other sat at mid-rail (open)
-------------------------------------------------------------

With the top plates of the bootstrap capacitors refilled through pfets gated by the complementary input, the boost leaked back into the header while that input was still unboosted. One half of the ring then ran with a boosted swing and held the other half low through the cross-coupling, so the drive phases of one half never switched and the pump delivered 0.3 uA into 0.7 V. A cross-coupled nfet refill, gated by the other half's top plate, now carries the refill; it starts only once a boost exists, so a small pfet refill is kept beside it to charge the top plates before the first edge. The latch pfets tried in between made the start-up worse and were removed. The mode is still reached when EN is tied to VIN while VIN ramps over 10 to 100 us, and when EN rises 1 us after VIN has settled, which failed in 3 of 16 fixed-seed mismatch samples (hand-run start-up decks, tt, 0.5 V, 30 uA, run before the compensation got its series resistor and not repeated since). It is also reached when EN rises 5 us after VIN has settled. A hand-run start-up deck (tt, 0.5 V, 27 C, VIN through 20 ohm with a 1 us ramp, EN a 50 ns edge through 1 kOhm, VREF through 1 kOhm, 50 pF and 30 uA, pump_core schematic with 5 fF on every node), run by ``signoff sim`` over 40 fixed-seed mismatch samples on the circuit with the compensation resistor, gave: with EN 5 us after VIN had settled, 2 of 40 samples stayed at 0.042 V, with clk_a swinging 0 to 0.69 V and clk_b only 0 to 0.34 V; with EN 10 us after, all 40 started and regulated at 0.683 to 0.700 V, within 4.9 to 6.3 us of EN. While EN is low and the power gate is off, the ring's gated ground floats up (VSSG_RING at 0.23 V 1 us after VIN has settled, 0.30 V after 5 us, 0.33 V after 10 us, in the same runs), so the state the ring starts from keeps changing after VIN has settled. The documents had given 5 us from an earlier 16-sample run, made before the compensation resistor, in which all 16 samples started; they now give 10 us.

Each ring stage now has a bottom-plate cross-coupling (see "Extracted pump core did not pump at tt"). With the start-up bench and EN raised 1 us after VIN has settled (``signoff sim signoff/wacor.toml startup --corner tt --at vdd=0.5 --at iload=30u --at ten=2u --at tstop=22u --samples 40``), 14 of the 40 samples stayed near ground on the previous circuit (static skew leg, no bottom-plate cross-coupling), and all 40 start and regulate on the present one (0.682 to 0.695 V, 4.2 to 4.7 us after EN). The slow VIN ramps of 10 to 100 us and the other corners were not run again, so the entry stays open.

Drive top plates were not refilled
----------------------------------

At 16 MHz the drive top plates fell to 0.16 V after each transfer and recovered only to 0.2 V before the next, so the drive phases reached 1.2 times VIN and the pump gave 38 uA into 0.7 V at full speed (tt, 0.5 V). The cross-coupled refill nfets were widened from 20 to 40 um, the pfet refill from 4 to 10 um, and the doubler output pfets from 16 to 30 um. The pump then gave 51 uA at full speed.

Wider doubler input switches lowered the output
-----------------------------------------------

Widening the doubler input nfets from 12 to 30 um cut the pump output from 38 to 31 uA, because their gates load the small unloaded capacitor pair and so lower its boost. The input nfets were kept at 12 um.

Whole loop limit-cycled at the typical corner
---------------------------------------------

The first OTA had about 4 pF of input-pair gate on VFB, behind the 350 kOhm Thevenin resistance of the divider, and large-error detectors biased at 50 nA that took about 1 us to react. Together they put more than a microsecond of delay inside a loop whose crossover must sit near 300 kHz, and VOUT swung between 0.2 and 0.8 V at 0.5 V, 30 uA (regulation bench, tt). The OTA was redrawn around a 40 um2 input pair (about 0.4 pF on VFB), a 1 uA tail and detectors that copy the mirror current, with 4 pF of compensation beside the header gates. The regulation bench then settled to 0.689 V within 7 us at tt, 0.5 V, 30 uA.

Tail starved by the input pair
------------------------------

With a 12/2 um input pair the common source sat at 12 mV, so the pair, not the tail, set the OTA current, and the large-error detectors tripped on the wrong side. The pair was widened to 40/1 um, which leaves about 30 mV across the tail at tt.

Booster rail lost a threshold
-----------------------------

The power-gate booster refilled its top plates from a rail fed by an nfet whose gate sat at EN, so the rail started near VIN minus a threshold, about 0.1 V at 0.4 V in, and the boosted gate never rose above 0.17 V (ring bench, fast_hot, 0.4 V). The rail is now fed by a pfet gated by the inverted enable, which puts the whole of VIN on it.

Ring does not self-start below about 0.45 V (open)
--------------------------------------------------

Below about 0.45 V in, the ring runs only in its unboosted mode, where every pull-down has a gate at VIN and each transition takes about a microsecond against the 1.2 pF bootstrap capacitors, so the boost that would speed it up never builds (ring bench, tt and fast_hot at 0.4 V; slow_cold). Three changes were tried and recorded:

1. Refill of the bootstrap top plates through a pfet gated by the stage's own output instead of the complementary input, so the boost no longer leaks back while that input is unboosted. The ring then starts at 0.45 V, tt (6.7 MHz, start in 2 us), but not at 0.4 V. This change is kept.
2. Booster rail fed by a pfet (above). At fast_hot, 0.4 V the boosted gate then climbs, but only to 0.3 V after 5 us, because the unboosted ring clocks the booster slowly. This change is kept.
3. Pfet assists on every ring-node and bottom-plate pull-down, gated by the complementary input, to move the unboosted transitions at pfet speed. The ring at tt, 0.4 V still made only seven edges in 10 us, because both the pull-ups and the assists then work near mid-rail. This change was removed.

The start-up, mismatch, restart and 0.4 V regulation rows stay open on this.

Ring latched after a start-up overshoot
---------------------------------------

At tt, 0.5 V and no load, VOUT overshoots to 0.78 V during start-up, the source boost lifts VCTRL to 0.64 V and the ring stops. When VCTRL falls back to ground about 10 us later, the ring stays in a static state: the weak start-skew leg on one node of stage 0 holds that node at mid-rail against a top plate that its pfet refill, gated by that same mid-rail output, no longer refills. VOUT then decays to 0.32 V (regulation bench, tt, 0.5 V, no load). Three replacements for the skew leg were tried on the regulation bench at tt:

1. An 8 fF capacitor on the same node. The ring then started in a mode in which the doublers do not pump, and VOUT stayed at 0.04 V with 30 uA.
2. A second cross-coupling nfet on that node, gated by its twin. Same result as 1.
3. The skew leg made four times weaker (L = 4 um). Same result as 1.

A latch completed with weak cross-coupled pfets regulated at 30 uA but latched in the same way at no load. The skew leg was kept as it was. Since the compensation got its zero (below), the ring keeps running at tt, 0.5 V and no load (0.698 V, 15.5 uA), but it still stops after the overshoot at tt, 0.55 and 0.6 V with no load, where VOUT decays to 0.44 to 0.45 V (regulation bench, tt).

The static leg was then replaced by a switched one, a 0.42/0.15 um nfet beside the stage 0 pull-down of r0p with the same gate, so that node falls a tenth harder. The leg conducts only while its stage pulls the node down, so it draws nothing from a high node and cannot hold one at mid-rail. With it and the bottom-plate cross-coupling (below), the regulation bench at tt with no load gives 0.699 V at 0.5 V, 0.700 V at 0.55 V and 0.702 V at 0.6 V, and the load-step bench at tt, 0.6 V recovers within 6.2 us (``signoff sim``, tt). With no skew at all, the two halves of the ring stayed equal for 1.5 us and parted only on simulator noise. With the switched leg they differ by 0.2 to 0.4 mV from the start and part within 1.5 us (hand-run pump decks, tt, 0.5 V, 5 to 40 fF on every node).

Sleep current through the clamped OTA detectors (open)
------------------------------------------------------

At fast_hot, 0.6 V and 70 C the sleep current is 1.65 uA, and the OTA block bench alone leaks 1.86 uA in sleep at fast_hot. In sleep the OTA bias still runs from VOUT, and the detector nodes, which are clamped to true ground, give the sense ground a path to gnd through the detector sinks, so the divider and the OTA draw about 0.4 uA from VOUT, which the doublers feed from VIN by leakage. Cutting the bias resistor with a regular-threshold pfet gated by the inverted enable lowered the OTA bias in normal operation, the loop at tt, 0.5 V, 30 uA oscillated (VOUT 0.13 to 0.73 V) and the sleep current rose to 3.6 uA, so the change was removed. A second try used a wider regular-threshold pfet for the cut, grounded the bias in sleep and cut the source boost with another regular pfet gated by the inverted enable. The tt, 0.5 V, 30 uA point still regulated (0.689 V), but the fast_hot sleep current rose to 1.95 uA because the detector nodes then float and turn on the sink boost, and the tt no-load loop oscillated between 0.63 and 0.88 V. That change was removed too.

Sink boost tripped near balance
-------------------------------

The sink-boost detector compared a copy of the mirror current with one bias unit, but the tail carries less than its four units, so the detector tripped with VFB only 20 mV low and put 43 uA on VCTRL (``ota`` bench, tt). Near balance the loop then switched between the linear OTA and the boost, and at fast_hot it oscillated (VOUT 0.34 to 0.69 V at 0.5 V, 30 uA). The detector sink was halved. The loop at fast_hot then settles (0.614 V, ripple 3.8 mV at 0.5 V, 30 uA), but the sink boost now gives only 2.3 uA at tt and none at fast_hot with VFB 50 mV low, and the tt loop at 0.6 V still oscillated until the compensation got its zero (below). Both detectors must be referred to the actual tail current, which is open.

Extracted pump core did not pump at tt (open)
---------------------------------------------

The whole circuit built on Magic's extraction of pump_core stayed at 2.4 mV of output at tt, 0.5 V, 30 uA, where the schematic regulates at 0.690 V, and the extracted core alone gave -0.03 uA into 0.6 V at full speed, where the schematic gives 55.9 uA (``signoff sim`` of the regulation bench with pump_core's layout key set, and of the ``doubler`` bench in ``signoff/pump_core.toml``, tt, 0.5 V). With every extracted capacitor removed, the extracted devices pumped as the schematic does, and with only the capacitors to ground kept they pumped too (hand-run pump decks on the extraction, tt, 0.5 V). The devices and their connections were therefore right, and the wiring was the cause. Each ring node carried 163 to 351 fF, of which the largest single part (63 to 146 fF) was coupling to its twin, which ran beside it in the channels and swings in anti-phase. The schematic itself stopped pumping with 20 fF on every node (ngspice option cshunt). Three faults were found:

1. The static start-skew leg drained the boosted high of r0n, and with heavier nodes the ring crawled and stopped. It was replaced by the switched leg (above). The schematic then pumped with 40 fF on every node.
2. On the extraction the ring then ran with one half boosted and the other swinging to only 0.36 V, below VIN. That half's bootstrap bottom plates were never pulled down, because their pull-downs are gated by its own weak highs, so its top plates were never recharged and its drive phases stayed near mid-rail. This is the mode in which one half of the ring runs and the doublers do not pump. Each frequency bottom plate is now also pulled down by the other half's output, through a 4 um nfet equal to the output pull-down, which the running half drives at full swing.
3. The channels ran the two nets of each differential pair side by side. The layout script now puts the second net of each pair at the far end of its channel, spaces the top channel's tracks 1 um apart, places stage 2 beside the clk_a and clk_b pins and ends each port track at its last connection. The ring nodes now carry 149 to 201 fF, and pump_core grew from 151,120 to 171,640 um².

The extracted core then gives 25.6 uA into 0.6 V and 22.4 uA into 0.7 V at tt, 0.5 V (``signoff sim signoff/pump_core.toml doubler --corner tt --at vdd=0.5``), against 59.0 and 49.1 uA from the schematic. Its ring runs at 6.1 MHz against 13.3 MHz on the schematic (hand-run pump decks, tt, 0.5 V, VOUT at 0.6 V), which accounts for most of the difference. The whole circuit on the extraction reaches 0.537 V at tt, 0.5 V, 30 uA (``make extracted``), short of the window, where it had stayed at 2.4 mV. That run takes about 28 minutes against 3.5 for the schematic, so the whole-circuit rows still run on the schematic (listed in ``signoff/pending``).

The two ring changes raised the sleep current at 0.6 V and 70 C from 1.55 to 1.71 uA at fast_hot, from 0.37 to 0.52 uA at tt and from 0.073 to 0.13 uA at slow_cold (CI runs before and after). At the end of the sleep bench VOUT is 0.537 V, against 0.517 V before, at fast_hot. Which device carries the extra current was not traced.

Whole-circuit runs slowed without wire loads
--------------------------------------------

Once the estimated wire loads of ring_stage and doubler were taken out for the layout, the regulation run at tt, 0.5 V, 30 uA took 377 s instead of about 130 s, and the rows of a whole sign-off run took 24 minutes. A 5 fF shunt capacitor on every node (the ngspice option cshunt), set in the sign-off configuration, brought that run back to 133 s with the same output (0.6896 V against 0.6897 V).

OTA compensation had no zero
----------------------------

The specification asks for RC compensation, but the OTA was compensated by a bare 4 pF cap_mim_m3_1 from VCTRL to ground, which places no zero. A linear model of the loop, built from hand-run AC decks of the OTA and divider (VCTRL loaded by 1 pF of header gate, the 0.83 pF that a device bench gives for the 760 um of headers at tt) and from pump-current decks at fixed VCTRL (262 uS and 82.6 uS at tt, 0.5 V; 394 uS and 73.5 uS at tt, 0.6 V), gave 40 degrees of phase margin at tt, 0.5 V and 24 degrees at tt, 0.6 V. At tt, 0.6 V, 30 uA the loop limit-cycled at about 670 kHz between 0.29 and 0.99 V, with the source boost and the start-up pull-down taking turns on VCTRL (regulation bench). A 167 kOhm res_xhigh_po in series with the capacitor puts the zero at 245 kHz at tt and raises the model's margins to 61 and 44 degrees. The regulation bench at tt, 0.6 V, 30 uA then settled at 0.697 V with 10.6 mV of ripple, and tt, 0.5 V, 30 uA kept 0.6896 V. At slow_cold, 0.6 V and no load the ring, which had stopped after the overshoot with VOUT at 0.40 V, now restarts, and the pump runs in bursts between 0.59 and 0.99 V that the loop does not catch (``signoff run signoff/wacor.toml`` in CI), so that point of the highest-output row, met before only because the ring had stopped, is now missed. A zero below about 150 kHz pushes the crossover past the pole of the header gates and the margin falls again (31 degrees at 110 kHz in the model, tt, 0.6 V).

Second design round, not adopted
================================

A second round rebuilt the ring, the doubler, the OTA and the power gate to start and regulate at 0.4 V at slow_cold, where the first cut does not start. Each block met most of its own targets in its block bench at tt and fast_hot, but the circuit built from them did not regulate at tt: VOUT rose to 0.06 V in 20 us at 0.5 V, 30 uA (hand-run startup deck, tt). The first-cut circuits were therefore kept, and the second-round circuits stay in the history (commit ff3cfc0). The entries below are the failures of that round.

Ring with per-stage bootstrap stalled at slow_cold
--------------------------------------------------

A stage with a bootstrap capacitor on each half, refilled from the other half, ran boosted only once every node was boosted. From the start of EN at slow_cold, 0.4 V, every edge that waits on an unboosted nfet gate took about a microsecond, the cross-coupling held one half low against an unboosted pull-up, and the ring crawled with periods of 1 to 3 us (scratch ring decks, slow_cold, VCTRL 0.6 V). Three starts were tried: a sleep pattern of held nodes with armed bootstrap plates, a kick that pulls one node low through a pulse from EN, and a kick that lifts one node through a capacitor on EN. The holds that arm the plates leave a pfet_01v8_lvt of L 0.35 um with VIN across it in sleep, which leaks about 0.1 uA/um at fast_hot. None of them gave a boosted ring within 2 us.

Ring with capacitively lifted pull-down gates stayed slow
--------------------------------------------------------

Each pull-down gate was coupled to its input through a capacitor and restored through an nfet gated by the other input, so that the gate would swing about VIN above a bias near a threshold. At slow_cold the restoring device passes only a few nA, the bias never rose above 0.16 V in 4 us, and the ring ran with a period of 3 us (scratch ring deck, slow_cold, 0.4 V). Forward body bias of the ring nfets was checked in a device bench instead: a body at 0.4 V makes the nfet 13 times stronger at slow_cold, but a body at 0.6 V at fast_hot forward-biases each junction by 0.88 uA per device, so it was not used.

Ring on a self-boosted rail fell back to VIN at slow_cold
---------------------------------------------------------

A plain differential ring on its own rail, precharged to VIN in sleep, lifted by a capacitor on EN and held up by a booster clocked from the middle stage, ran at 10 MHz at tt and 16 MHz at fast_hot (VCTRL 0.6 V) with bootstrapped buffers giving phases of 1.67 times VIN. At slow_cold the lift took the rail to 0.66 V, but the unboosted ring drew more charge per period than the booster returned, and the rail fell to 0.47 V with the ring near 1 MHz (scratch ring decks). Ring pfets of L 0.35 um leaked as much as a starved footer passes at fast_hot and kept the nodes near the rail. They were lengthened to 1 um, which fixed it.

Second-round circuit did not start at tt
----------------------------------------

Three faults stopped the integrated second round at tt, 0.5 V, 30 uA (hand-run startup decks):

1. The OTA's start-up release pulled VCTRL toward the power gate's boosted gate, which the booster raises only once the ring runs, and the ring runs only once VCTRL is up. Feeding the release from VIN broke the loop, but with VIN as its target the release moved VCTRL at 0.03 V/us until its pfets were widened four times (0.1 V/us).
2. The doubler's switch drivers and kick rail run from VOUT and from the flying tops. With VOUT held near ground by the sink, the output switches stayed on, the tops followed VOUT, and the input switches were never kicked, so the five doublers gave about 20 uA into 0.05 V.
3. A bypass pfet from VIN to VOUT, on while VOUT is below the OTA's low-supply trip, lifted VOUT to 0.3 to 0.48 V, where the pump still did not take over.

OTA output conductance near the rails
-------------------------------------

With VCTRL at 0.6 V on a 0.7 V supply the output pfet has 0.1 V across it, and its reverse current alone limits the gain to about 40. The nfet_01v8_lvt early voltage also stays near 6 V at any length, so the mid-range gain of a plain mirror output was about 110 (device bench, tt). The loads now have a cross-coupled unit of 0.7 beside each diode, which multiplies the differential gain by 3.3, and a replica of the output pfet with its source on VCTRL returns most of the reverse current. Returned at 1.8 times, it over-cancelled and VCTRL jumped between 0.32 and 0.63 V with hysteresis (``ota`` bench, tt), because the model's body effect makes the replica pass about 1.75 times the true loss. It is now returned at 1.4 times.

OTA bottom cancellation latched the pull-down
---------------------------------------------

The replica current of the pull-down was first returned into the pull-down's own diode. With VCTRL at ground the replica equals the pull-down, so that loop had a gain of 1.6 and latched the pull-down on. VCTRL then stuck at ground after every sink boost, and the sleep leakage at slow_cold rose to 261 nA. The current is now sunk at VCTRL by a separate mirror whose gate is grounded in sleep.

OTA detectors stuck after VOUT came up
--------------------------------------

When VOUT ramped from 0.2 to 0.7 V, the gates of the large detector pfets followed VOUT through their gate-to-well capacitance, and the nA currents of the detectors could not pull them back for about 2 us. Both boosts were on together and drew 6.8 uA (``ota`` bench, tt). Each detector now compares a copy of a third of its diode current with the other side, so a mirror left without current keeps its boost off, and a bleed of a twentieth of the tail keeps each diode alive.

OTA leakage into VCTRL at fast_hot
----------------------------------

The source-boost pfet, off with its gate at VOUT, leaked 3.1 nA into VCTRL and the release switch 0.7 nA, a systematic offset of 6.3 mV at fast_hot. The boost is now switched by a pfet whose gate is driven to vboost, 0.1 to 0.5 V above VOUT, and the leakage of the stacked release switch is drained to ground at their midpoint. A first version put the well of that switch on the node between it and the boost pfet, whose source junction then passed 4.7 nA from VOUT. Every pfet that touches VCTRL now shares one well behind a switch that opens during the release.

OTA release could not lift VCTRL above a low VOUT
-------------------------------------------------

With VOUT held low, the pfets on VCTRL conducted backwards into VOUT and the release stalled near 0.59 V at tt. They now sit in the switched well, and the replica path is cut by an nfet gated by VOUT. A regular-threshold nfet in the enable inverter left the hold gate half up at tt, where the hold sank the whole release current. It is now lvt. A latch on the release gate, driven from a slow node, set at slow_cold before the release began and the release never ran. The gate is now pulled up by a pfet gated by the low-VOUT signal, which sees only vboost minus VIN during the release.

OTA detectors tripped at 20 mV at slow_cold
-----------------------------------------------

With 6/2 um detector pairs the detector tails had almost no voltage at slow_cold, and a bleed referred to the nominal bias tripped both boosts at 20 mV of error. The pairs are now 20/1 um with a bleed of a twentieth of the tail.

OTA latched in mismatch samples (open)
--------------------------------------

In 4 of 10 fixed-seed samples at tt (``signoff sim ... ota --samples 10``), VCTRL jumped across its whole range at a single step of the fine sweep, 5.6 to 8 mV below VREF. The other six samples gave offsets of -0.9 to 2.0 mV. A trial with the load feedback raised to 0.8 and the top cancellation removed latched the same way at nominal tt, with the jump 4 mV below VREF. The load feedback, not only the cancellation, is therefore suspected. No further run was made, and this circuit keeps a feedback of 0.7 with the cancellation at 1.4.

The OTA bench's DC sweeps also overflowed the res_xhigh_po voltage term on the compensation node, which has no DC path but that resistor, and ngspice then reported an error that voids the run (fast_hot, slow_cold). The bench now starts from a nodeset and gives every node 1 Tohm to ground.

Booster start-up feed stopped a threshold below VIN
---------------------------------------------------

The first power-gate booster refilled its top plates at start-up from a node fed by an nfet with its gate at EN. That nfet is a source follower, so the node sat near 0.13 V and the top plates never reached VIN. VBOOST stayed below 0.1 V (``power_gate`` bench, ss models at 0.5 V). The start-up refill now takes the ring phases through regular-threshold pfets gated by the inverted enable, so it is cut in sleep even though the stopped ring leaves its phases near VIN.

Level shifter drained the stacked gate plates
---------------------------------------------

A level shifter supplied straight from a small capacitor stack (VIN on VBOOST) was tried for the refill gates. When a phase fell, its pull-down turned on while the opposite pfet was still on, and each cycle it emptied the stacked plate to 0.23 V. VBOOST fell from 0.82 to 0.73 V at tt (``power_gate`` bench). The stack and the level shifter were removed, and the cross-coupled refill was widened to 40 um with 4 pF plates instead.

Booster does not start at slow_cold, 0.4 V (open)
-------------------------------------------------

At ss, 0 C and 0.4 V, VBOOST settles at 0.13 V instead of 1.7 VIN, so none of the boosted legs conducts (``power_gate`` bench, slow_cold). The phases reach only 0.68 V, and an nfet_01v8_lvt needs about 0.6 V of VGS to pass 1 uA/um there. As a result, no phase-driven switch can refill a top plate above about 0.25 V. A cross-coupled refill has only VIN·k of gate drive (0.36 V), so it cannot raise the plate further. Within the 50 fF phase budget and the sleep rules, no other gate above about 1 V is available until VBOOST exists. Three variants were run on the same bench at slow_cold:

1. Regular-threshold output pfets, with top plates resting at VIN in sleep and a phase-gated refill. VBOOST reached 0.15 V, because the output pfets carry only nanoamperes with VSG near 0.5 V at start-up.
2. Pfet refill (VSG = VIN), with its gates driven from a max(VIN, VBOOST) rail. VBOOST reached 0.02 V. The rail sagged to 0.31 V, the refill pfets never turned off while their plates were high, and they returned the charge to VIN.
3. The cross-coupled doubler that is kept, with a 20 um pfet pull-up and an EN-gated phase refill. VBOOST reached 0.13 V. The bottom plates swing only to 0.3 V in a 167 ns half period, and the top plates refill only to 0.18 V.

The boosted-leg rows at slow_cold stay open on this. Note that the ring itself does not self-start below about 0.45 V (above).
The entries below come from the doubler bench (one doubler with its drive, phases from sources behind 2 kOhm), run by hand at the corner named.

Doubler stuck with empty bootstrap capacitors
---------------------------------------------

With the bootstrap bottoms pulled down by the kick of the input switch gate, and the lift switched by the other side's input gate, every boosted node waited on another boosted node. From the bench's operating point, where both bootstrap capacitors start empty, the plates rose to 0.3 V and stayed there (slow_cold, 0.4 V). Devices driven by the phase pins alone now start the loop: a bottom pull-down on pb, a lift on pa, a top refill through a node kicked by pb, and a reset of each input gate to VIN while its plate is up. The doubler now reaches full output 12 periods after the operating point at slow_cold. Note that the margin is small. With the input gate reset made an nfet on pa, which reaches only about 0.3 V at slow_cold, the doubler stayed at the low level for the whole 30-period first segment into 0.6 V, even with the other pin-driven devices twice as wide.

Input switch gates too weak when kicked from the other bootstrap top
--------------------------------------------------------------------

The kick of each input switch gate was first supplied by the other side's bootstrap top, which rises only as that side lifts, so at slow_cold the kick reached 0.33 V in 130 ns and the bootstrap tops were refilled to 0.25 V instead of VIN. A kick supplied from VOUT raised the output to 31 uA into 0.7 V, but only 26 uA into 0.6 V. The kicks now come from a rail fed by the flying tops before each transfer, clamped two thresholds above VIN so that a kicked gate stays under 1.8 V at fast_hot. A rail fed by the bootstrap tops instead cost less input charge, but it left the doubler stuck on a cold start, and was removed.

Lift limited by a pfet at VSG = VIN
-----------------------------------

A 160 um lift pfet whose gate was handed to the mirror node carried at most 20 uA at slow_cold, so the bootstrap bottom sagged to 0.3 V during each transfer and the pump gave 17 uA into 0.7 V for five doublers. The lift is now an nfet whose gate is the other side's kicked input gate, fed by a 1200 um mirror pfet whose gate never switches.

Plate held up by a shared footer
--------------------------------

With 40 um footers, the plate pull-down and the bottom pull-down of one side together asked for more than the footer passes at VCTRL 0.6 V, slow_cold, and the falling plate sat at 0.1 V while the input switch refilled its top. The footers are now 80 um, which pass 20 uA at VCTRL 0.55 V and 63 uA at 0.6 V.

Pump short of its budget with four units (fixed by five)
--------------------------------------------------------

With four 0.985 pF units per flying capacitor, five doublers gave 42.7 uA into 0.6 V and 35.7 uA into 0.7 V at slow_cold, 3 MHz, against 45 and 37 uA, because a transfer reaches only about 80 % of its ideal charge. Five units give 51.5 and 44.3 uA. The unit count is the doubler's units parameter.

Efficiency at 0.45 V above its budget (open)
--------------------------------------------

At tt, 0.45 V, 1.2 MHz and full speed, five doublers deliver 28.4 uA into 0.7 V for 3.59 times that charge from VIN, against at most 3.3. Most of the excess is the charge of the kicked gates (input switch, top refill and lift, about 100 um of L 0.35 um gate on each kicked node), which the kick rail takes from the flying tops, so from the output. These widths are set at slow_cold and can only shrink if the kicked gates rise higher there.

Swing below 1.7 VIN at fast_hot, full speed (open)
--------------------------------------------------

At fast_hot and 30 MHz with VCTRL at 0.6 V, each doubler delivers about 107 uA, ten times its share of the load, and the plate swing falls to 1.41 VIN into 0.6 V and 1.50 VIN into 0.7 V, because the bottom pull-down on the kick does not empty the bottom within the 16 ns half period. The loop never runs the pump at full speed there, but the swing row of the plan is not met at that point.

Output switch leakage at fast_hot (open)
----------------------------------------

An output switch that is off has its gate at VOUT, so it leaks from VOUT into its top at VSG = 0, and at fast_hot this leak runs on through the input switch to VIN. With VCTRL at 0.1 V five doublers draw 1.5 uA from VOUT. With throttled phases (30 kHz, VCTRL 0.3 V) the input gates also droop through their cold-start reset pfets, and the input switch conducts with its top up to 74 mV above VIN. A gate level above VOUT for the off state, or longer output switches, would remove it.
