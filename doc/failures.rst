Design failures
===============

Each entry is a failure met while the circuits were designed, with its cause and the fix. Runs named here are hand-run decks of the pump core (ring VCO and five doublers) at fixed VCTRL unless another bench is named.

Ring latched at the typical corner
----------------------------------

The first ring stage pulled its boosted outputs up through a cross-coupled pfet pair, in the manner of a differential cascode voltage switch. At 0.5 V the pfet_01v8_lvt is about 25 times stronger per micrometre than the nfet_01v8_lvt (0.9 uA/um against 21 to 39 nA/um at 0.4 V, typical), so the input pull-downs could not flip the pair and every stage latched. The pull-ups are now gated by the stage input, and the anti-phase is held by a cross-coupled nfet pair of half the pull-down width.

One half of the ring ran and the other sat at mid-rail
------------------------------------------------------

With the top plates of the bootstrap capacitors refilled through pfets gated by the complementary input, the boost leaked back into the header while that input was still unboosted. One half of the ring then ran with a boosted swing and held the other half low through the cross-coupling, so the drive phases of one half never switched and the pump delivered 0.3 uA into 0.7 V. A cross-coupled nfet refill, gated by the other half's top plate, now carries the refill; it starts only once a boost exists, so a small pfet refill is kept beside it to charge the top plates before the first edge. The latch pfets tried in between made the start-up worse and were removed.

Drive top plates were not refilled
----------------------------------

At 16 MHz the drive top plates fell to 0.16 V after each transfer and recovered only to 0.2 V before the next, so the drive phases reached 1.2 times VIN and the pump gave 38 uA into 0.7 V at full speed (tt, 0.5 V). The cross-coupled refill nfets were widened from 20 to 40 um, the pfet refill from 4 to 10 um, and the doubler output pfets from 16 to 30 um. The pump then gave 51 uA at full speed.

Wider doubler input switches lowered the output
-----------------------------------------------

Widening the doubler input nfets from 12 to 30 um cut the pump output from 38 to 31 uA, because their gates load the small unloaded capacitor pair and so lower its boost. The input nfets were kept at 12 um.
