Design review
=============

The plan was reviewed before any circuit was designed, and two more reviews of the plan followed. Each finding below names the test or run that covers it and what that run showed on the landed design, which is the first cut with pump_core drawn. Figures name their run: "CI run" is ``signoff run signoff/wacor.toml`` made by ``.ci/run`` on a clean clone of this landing, on the pump_core schematic with 5 fF on every node; "pump_core run" is ``signoff run signoff/pump_core.toml`` in the same CI run, on the extracted core; a block bench is ``signoff sim signoff/wacor.toml BENCH --corner CORNER``. Block-bench figures that this landing did not rerun come from the first cut's runs and say so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - At slow_cold, 0.4 V and cap low, an 8 MHz ring moves about 25 uA into 0.7 V, short of the 30.9 uA needed, so VOUT stalls near 0.6 V.
     - Blocks regulation_low, startup, startup_mismatch
     - Full-speed ring of at least 12 MHz, pump of at least 45 uA at 0.6 V and 37 uA at 0.7 V.
     - ``doubler`` bench (pump core at full speed, VOUT held at 0.6 and 0.7 V), in ``signoff/pump_core.toml`` on the extracted core as the row pump_current. pump_core run: -0.084 uA into 0.7 V at slow_cold, 0.4 V, where the ring does not start (listed). At tt, 0.5 V the same bench gives 59.0 uA at 0.6 V and 49.1 uA at 0.7 V on the schematic, and 25.6 and 22.4 uA on the extracted core (``signoff sim``).
   * - R2
     - Switch gates taken from the loaded top plates see only VOUT minus VIN while charge flows.
     - Blocks regulation_low, startup
     - Input nfet gates from a small unloaded cross-coupled pair, output pfet gates from the complementary phase.
     - ``doubler`` bench prints the least input VGS and output VSG during conduction. In the first cut's run at tt, 0.5 V the least input VGS was 0.58 V and the least output VSG 0.21 V; not measured at slow_cold, where the ring does not start. The landed bench prints the plate swing instead, because the extracted core keeps no inner doubler nets.
   * - R3
     - A power gate with its gate at VIN drops tens of millivolts at slow_cold, and the drop enters VOUT one for one.
     - Blocks regulation_low, startup, model_agreement
     - Boosted legs for the drive and the sense ground, an EN-level leg for the ring and booster, and a sense ground that carries no ring or shunt current.
     - ``startup`` bench prints the boosted gate 1 and 2 us after EN and the largest sense-ground voltage. CI run: at 0.4 V, 30 uA the boosted gate stays slightly below ground (-0.03 to -0.06 V) at tt and slow_cold, where the ring does not start with the load (listed), and reaches 0.15 V after 1 us and 0.30 V after 2 us at fast_hot. At 0.6 V, tt it reaches 0.99 V after 1 us and 1.06 V after 2 us with the sense ground below 0.03 mV, and at fast_hot 0.92 and 0.97 V. At slow_cold, 0.6 V it is still at -0.10 V after 1 us and at 0.53 V after 2 us, and the sense ground rises to 0.64 mV.
   * - R4
     - The booster keeps the power-gate gate up after EN falls, so the ring runs on in sleep.
     - Risks sleep_current
     - Booster fed through EN-controlled devices, an EN-driven pull-down on the boosted gate.
     - ``sleep`` bench at every corner prints gate_off_us beside the sleep current. CI run, 0.6 V, 70 C: 0.52 uA (tt), 0.13 uA (slow_cold), 1.71 uA (fast_hot, listed); gate_off_us is 0.23, 0.20 and 0 us. The ``ota`` bench alone leaked 0.48 uA (tt) and 1.86 uA (fast_hot) in sleep in the first cut's run, which is most of the fast_hot figure.
   * - R5
     - At fast_hot, 0.6 V and no load the header cannot starve the ring by the needed ratio of about 100.
     - Blocks regulation_high at fast_hot
     - The shunt is a designed loop element (at least 45 uA at fast_hot with VCTRL at 0.6 V).
     - regulation_high in the CI run; ``ota`` bench prints the shunt current. regulation_high reaches 0.986 V at slow_cold, 0.6 V, no load in the CI run, where the pump runs in bursts (listed), and 0.698 V at tt, 0.6 V, 30 uA. At fast_hot, 0.6 V and no load the output stays at 0.662 V at most. The shunt sinks 27.8 uA at tt with VCTRL at 0.6 V (``ota`` bench, tt, first cut's run).
   * - R6
     - A quiescent OTA current of 0.3 uA needs microseconds to move VCTRL, which carries several picofarads.
     - Blocks startup at tt and fast_hot, risks stability
     - Source and sink boost of about 10 uA once the error passes about 40 mV, and a fast shunt path on the source-boost detector.
     - startup (vout_peak) and stability in the CI run. Not met (listed): the pump runs in bursts at slow_cold, 0.6 V, and the load step settles inside the window only at tt, 0.6 V (6.2 us). With VFB 50 mV low the sink boost gives 2.3 uA at tt, 15.4 uA at slow_cold and none at fast_hot, and with VFB 50 mV high the source boost does not trip at any corner (0.17 to 0.46 uA), so the 10 uA of the plan is met only for sinking at slow_cold (``ota`` bench, first cut's run). The bench's slew measures found no crossing at any corner, so slew is not shown.
   * - R7
     - Nothing holds VCTRL low while VOUT is near zero, so the VIN ramp couples VCTRL up and the ring crawls.
     - Risks startup, startup_mismatch
     - A VCTRL pull-down driven by an inverter on VOUT that is supplied from VIN.
     - ``startup`` bench prints VCTRL when EN crosses half of VIN. CI run: VCTRL is 0.045 to 51 mV when EN crosses half of VIN, with the largest values at slow_cold (36 mV at 0.4 V, 51 mV at 0.35 V) and 34 to 40 mV in the 30 mismatch samples.
   * - R8
     - An input offset of 2.5 mV sigma and small divider halves overrun the 35 mV window.
     - Risks startup_mismatch and the regulation rows
     - Input pair of 40 um2 per device, mirror of 80 um2 per device, divider halves of 310 um2.
     - startup_mismatch (30 samples) in the CI run; ``make mismatch`` (300 samples) was not run. Not shown: no sample starts at slow_cold, 0.4 V (listed).
   * - R9
     - A crossed closure gives ten inversions around the ring, which then latches.
     - Blocks every row
     - Straight closure with in-stage cross-coupling.
     - ``ring`` bench prints the phase error against the expected order; the planted ring fault is caught by function_typical. The fault is caught in the CI run (faults PASS). Phase error 4.1 % of a period at tt and 1.9 % at fast_hot in the first cut's run; the ring does not start at slow_cold.
   * - R10
     - A native input pair would hold VCTRL above 0.3 V.
     - Minor
     - nfet_01v8_lvt input pair.
     - ``ota`` bench prints the VCTRL range. VCTRL spans 20 mV to 0.675 V at tt, 0.12 mV to 0.684 V at slow_cold and 0.189 to 0.661 V at fast_hot, with VFB 50 mV below and above VREF. The low end at fast_hot misses the 0.05 V of the plan. The gain is 51 at tt, 54 at slow_cold and 11 at fast_hot, short of 200, and the VFB that puts VCTRL at 0.35 V lies 0.8 mV (tt), 3.1 mV (slow_cold) and -34.8 mV (fast_hot) from VREF. At every corner the bench's slew measures found no crossing, which voids the run in signoff, so these DC figures are read from the run logs (``ota`` bench, first cut's run).
   * - R11
     - A phase swing of 1.7 times VIN with no node below ground needs bootstrap capacitors of several times each load.
     - Minor
     - Bootstrap capacitors of 1.2 pF (frequency) and 3 pF (drive) each, in the area and loss budgets.
     - ``ring`` bench prints the ring and drive swing ratios. Ring swing 1.36 and drive swing 1.48 times VIN at tt, 1.19 and 1.14 at fast_hot (first cut's run). Not shown at slow_cold, where the ring does not start.
   * - R12
     - The 55 % stretch efficiency is above the ideal 52 % of a three-charge path.
     - Minor, gates nothing
     - None. The stretch row stays printed.
     - efficiency_typical in the CI run. efficiency_typical is 30.1 % at tt, 0.45 V, with the output at 0.575 V.
   * - R13
     - The load-step run is long.
     - Minor
     - The load-step bench holds each load level for 22 us.
     - ``make test`` prints the time of each signoff run. ``.ci/run`` on clean clones of commits 94bc1f6 and 8da1450, with the same circuits, took 26 minutes (1567 s) and 32 minutes (1938 s) on 8 cores, with the whole-circuit run (1561 and 1929 s) and the pump_core run (312 and 360 s) side by side. The second is over the 30 minutes that CI aims at (listed). Earlier clean-clone runs of the previous circuits took 22 to 34 minutes.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - S1
     - After a sleep, VCTRL can be left near VOUT, the headers are off, the ring cannot start and so the boosted legs that would pull VCTRL down never come up.
     - Blocks restart
     - VCTRL is held at true ground by an nfet driven from an inverter of EN while EN is low, and the OTA source boost is held off. The start-up pull-down returns to true ground.
     - Project rows restart_after_sleep and restart_regulates (``restart`` bench, sleeps of 0.5 and 10 us at 0.4 V). The restart rows fail at 0.4 V on every corner (listed), as start-up does. VCTRL is below 1.6 mV at each re-enable except at fast_hot after the 0.5 us sleep, where it is 35 mV.
   * - S2
     - At fast_hot, 0.6 V and no load the pump can raise VOUT far above 0.7 V before VCTRL slews up to open the shunt.
     - Risks the retention domain
     - A second shunt nfet is driven by the source-boost detector, so it opens when VFB is about 40 mV above VREF without waiting for VCTRL.
     - Project row startup_overshoot (vout_peak at most 0.77 V, 0.6 V, no load, every corner). vout_peak is 1.106 V at tt, 1.083 V at slow_cold and 0.916 V at fast_hot in the CI run (listed). The fast path does not hold the overshoot.
   * - S3
     - Full load at VCTRL of at least 0.2 V contradicts the header range at slow_cold.
     - Risks regulation_low at slow_cold
     - The pump budget is taken at VCTRL of 0.05 V.
     - ``doubler`` bench prints the pump current at VCTRL 0.05 V (iout_07_vc005_ua). In the first cut's run at tt, 0.5 V the pump gave 41.1 uA into 0.7 V with VCTRL at 0.05 V. Not measured at slow_cold.
   * - S4
     - A signed model error passes any model that reads low.
     - Risks model_agreement
     - The model bench must print the absolute difference and be tested with the model above and below the transistors.
     - Not built yet; the rule stands in the model_agreement row of the pending list.

Third review
------------

The revised plan brought five more findings. The second design round answered each of them in its blocks, but the circuit built from those blocks did not regulate at tt, so the landed design is still the first cut and each finding below is open on it. The second-round figures come from its block benches (``signoff sim signoff/wacor.toml BENCH --corner CORNER`` on the circuits of commit ff3cfc0) and from scratch ring decks; they are kept for the next round.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R14
     - Switches gated by the complementary plate conduct backwards while the plates ramp, which cuts the delivered charge to about a third.
     - Blocks efficiency, risks regulation_low
     - Switch gates from fast, boosted ring-side phases timed apart from the plates.
     - ``doubler`` bench of the second round prints the charge delivered and returned per cycle. Full speed, slow_cold, 0.4 V: 2.97 pC delivered, 0.020 pC returned. Plates ramped (VCTRL 0.3 V): 3.24 and 0.83 pC at slow_cold, 5.40 and 5.40 pC at tt, 0.45 V, so the ramped case still returns charge at tt. Not adopted; the first-cut doubler keeps the hazard, and the efficiency row is open.
   * - R15
     - A pfet header on VIN cannot starve the ring at fast_hot, 0.6 V, no load.
     - Blocks regulation_high at fast_hot
     - nfet footers on VCTRL, high VCTRL for full speed.
     - Second-round ring decks: the footer ring stopped at VCTRL 0.15 V at fast_hot and ran at 16 MHz at 0.6 V. Not adopted; regulation_high at fast_hot, 0.6 V, no load is read in the CI run on the first cut.
   * - R16
     - A reference ramp cannot bound the start-up overshoot at fast_hot.
     - Blocks startup_overshoot
     - VCTRL released upward from ground at a bounded rate.
     - Second-round ``ota`` bench: release of 0.21 V/us (tt), 0.13 V/us (slow_cold) and 0.17 V/us (fast_hot). Not adopted; startup_overshoot is read in the CI run on the first cut.
   * - R17
     - With headers, full speed needs VCTRL near 0.06 V, which the OTA cannot reach.
     - Blocks startup, regulation_low
     - Footers put full speed at high VCTRL, inside the OTA's range.
     - Second-round ``ota`` bench: VCTRL from 0.7 mV to 0.699 V with 50 mV of error, and a gain of 216 to 879 over VCTRL 0.15 to 0.6 V at the three corners. In a 10-sample mismatch run at tt, 4 samples latched. Not adopted.
   * - R18
     - The bootstrap's charge share sets the phase swing, and a swing of 1.5 times VIN gives about 22 uA at slow_cold.
     - Blocks regulation_low, startup at slow_cold
     - Bootstrap capacitor of about six times the flying capacitor, pump budget at the swing obtained.
     - Second-round ``doubler`` bench: plate swing of 1.78 to 1.84 times VIN at slow_cold and 1.41 to 1.50 at fast_hot, full speed, with 51.5 uA into 0.6 V and 44.3 uA into 0.7 V at slow_cold from ideal phases. Not adopted. On the first cut the ``ring`` bench prints the drive swing ratio.

Later finding
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - F1
     - OTA compensation without a zero; tt, 0.6 V, 30 uA limit-cycled.
     - Blocks regulation_high, ripple
     - 167 kOhm res_xhigh_po in series with the 4 pF.
     - compensation_zero (``compensation`` bench), CI run: zero at 164 to 333 kHz.
   * - F2
     - EN raised 5 us after VIN: 2 of 40 mismatch samples (tt, 0.5 V) did not start.
     - Risks startup
     - Bottom-plate cross-coupling in each ring stage (F4).
     - ``startup`` bench with EN 1 us after VIN has settled (``--at ten=2u``), tt, 0.5 V, 30 uA, 40 samples: all 40 start, where 14 stayed near ground on the previous circuit (static skew leg, no bottom-plate cross-coupling).
   * - F3
     - A static start-skew leg holds a ring node at mid-rail once the ring has stopped. tt, 0.55 and 0.6 V, no load latched after the start-up overshoot, and with 20 fF on every node the ring stopped at tt, 0.5 V.
     - Blocks regulation_low, stability
     - Skew leg switched by its stage's input.
     - ``signoff sim`` at tt, no load: 0.699, 0.700 and 0.702 V at 0.5, 0.55 and 0.6 V. Load step at 0.6 V: back in the window within 6.2 us.
   * - F4
     - On the extracted core one half of the ring runs unboosted and the doublers do not pump. Whole circuit at 2.4 mV, tt, 0.5 V, 30 uA.
     - Blocks every row on the extracted core
     - Bottom-plate cross-coupling in each ring stage, differential pairs kept apart in the layout channels, top channel at 1 um spacing.
     - ``doubler`` bench in ``signoff/pump_core.toml`` at tt, 0.5 V: 25.6 uA into 0.6 V, 22.4 uA into 0.7 V. Whole circuit on the extraction (``make extracted``): 0.537 V. Still open (listed).

Crossed corners
---------------

Each block bench was run once at six crossings of the specification's ranges (``make -j2 crossed``, configuration ``signoff/crossed/wacor_crossed.toml``, on the pump_core schematic with the switched skew leg and the bottom-plate cross-coupling). The locked corners stay tt, slow_cold and fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Bench
     - slow_cold_high (ss, 0.4 V, 0 C, res and cap high)
     - fast_hot_low (ff, 0.6 V, 70 C, res and cap low)
     - fast_hot_04 (ff, 0.4 V, 70 C)
     - slow_cold_06 (ss, 0.6 V, 0 C)
     - slow_hot (ss, 0.4 V, 70 C)
     - fast_cold (ff, 0.6 V, 0 C)
   * - ring
     - no start
     - 46.2 MHz at full speed
     - 11.4 MHz, drive swing 1.07 times VIN
     - 9.0 MHz
     - under two periods at full speed
     - 35.5 MHz
   * - doubler, into 0.7 V at full speed
     - no output
     - 162.7 uA
     - no output
     - 46.5 uA
     - no output
     - 184.8 uA
   * - ota
     - run voided, slew measures find no crossing
     - voided
     - voided
     - voided
     - voided
     - voided
   * - divider ratio
     - 0.50005
     - 0.50005
     - 0.50005
     - 0.50005
     - 0.50005
     - 0.50005
   * - power_gate boosted gate
     - 0.99 V
     - 1.29 V
     - 0.89 V
     - 1.40 V
     - 0.95 V
     - 1.38 V

Every failure at the crossings is one that the locked corners already show: the ring does not start at 0.4 V, and the ota bench's slew measures find no crossing. Both are listed in ``signoff/pending`` (crossed-04, crossed-ota-bench).
