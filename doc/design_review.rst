Design review
=============

These findings come from the design review of the architecture, which worked cases with numbers before
any circuit was drawn and simulated nothing. Every finding of the first review was fixed in the plan, and the last column
names the row or bench that would fail if the fault came back. Rows marked *pending* stand in
``signoff/pending`` until they are met.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 40 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - The bandwidth window was too tight for the spread. 14 MHz with 30 % spread reaches 9.8 MHz, and coarse
       6 uA trim steps at N = 5 in a 3.5 GHz/V band drop it to 8.4 MHz.
     - A 6-bit trim with Icp = (16 + code) x 0.9 uA, Icp·R made from a fraction of vdd across a resistor of the
       filter's type, trim entries from Kvco measured at N x 400 MHz, and a 14.5 MHz target.
     - Rows ``bandwidth_low`` and ``bandwidth_high`` in the model bench.
   * - 2
     - serious
     - At the slow corner, with R and C both 20 % high and the divider's 360 ps in the loop, the phase margin fell
       to 52 degrees at a 20.9 MHz crossing.
     - C2 cut to 0.2 pF (C1/C2 = 60), a regulator of at least 300 MHz at every corner, and every loop delay in the
       phase budget (57 degrees at 20 MHz).
     - Row ``phase_margin`` and row ``model_agreement`` (*pending*).
   * - 3
     - serious
     - A ceiling made from a bias current times a resistor moves about 30 % with temperature. It rises above vdd
       at ss and 125 C, so the clamp never acts, and falls into the operating range at ff and -40 C.
     - The ceiling is a resistor ratio on vdd. The limiter rows run at both temperatures, both supplies and both
       resistor extremes.
     - Rows ``ceiling``, ``ceiling_below_divider`` and ``floor_above_divider`` in the limiter bench.
   * - 4
     - serious
     - Keeping the fastest band that counts short leaves the target up to one band step (14 %) away, and a
       one-count acceptance sets ``cal_fail`` on good parts.
     - One more count on the neighbouring band, keeping the nearer. Accept within 3 counts. ``cal_fail`` only on a
       rail band still off by more than 3 counts. Every band reaches 11 % each way.
     - Row ``band_reach``, the logic bench's search cases and row ``lock_cold``.
   * - 5
     - serious
     - The Gray count of ``fb`` changes 20 to 40 ps after the sampling ``ref`` edge, so windows read 31, 32 or 33
       and four exact windows take 2.4 us. A two-count window misses a loop slipping by under 0.8 %.
     - Sample on the falling edge of ``ref`` through two flip-flops, keep a running ref-minus-fb difference that is
       never reset, lock when it moves by at most 1 over four windows and lose lock when it moves by 2.
     - Logic bench cases with ``fb`` 30 ps either side of ``ref``, a 0.5 % drift and a slipping loop, and row
       ``relock``.
   * - 6
     - serious
     - Searching again on every ratio change, with 1 us of settling and four lock windows, adds to 2.04 us, over the
       2 us relock limit.
     - Bands of all four ratios are found at cold start. A ratio change checks the stored band with one count and
       searches only when it is off. The lock windows start at release.
     - Row ``relock`` over all twelve ratio changes.
   * - 7
     - serious
     - A 20 mV start offset on C1 decays with R·C1 (104 ns at ss), and a long enough run passes 30 minutes a corner.
     - The loop bench finds the locked control voltage with short ring runs, presets C1 within 2 mV, puts the 20 mV
       offset on C2 only, starts with a 100 ps phase error, and projects its CPU time from the number of points
       of its first 20 ns at a fixed cost per point, so that the machine's load does not decide it.
     - Rows ``lock_typical`` and ``static_phase_error`` in the loop bench, which prints ``projected_cpu_min``.
       Row ``lock_corners``.
   * - 8
     - minor
     - At vctrl = 0.55 V and vdd = 0.665 V the up source and its switch share 115 mV, less than 4kT/q at 125 C.
     - The operating range of vctrl is 0.20 to 0.50 V, and the 3 % up and down match is held over it at 0.665 V
       and 125 C.
     - The pump bench's match table, row ``static_phase_error`` and row ``reference_spur`` (*pending*).
   * - 9
     - minor
     - A limiter gain of 0.5 to 1 does not fit the vreg window, and at a gain of 1 the regulator drops out near the
       top at ss.
     - Gain 0.45 with 10 % tolerance, and vref at most 0.57 V at vdd = 0.665 V.
     - The limiter bench's dropout at the ceiling (127 to 156 mV, which the 80 mV budget does not cover; see
       ``doc/crossings.rst``).
   * - 10
     - minor
     - The divider's reset had no driver, and tied to ``pfd_reset`` it would freeze ``fb`` through the band search.
     - A separate ``div_reset``, released before the first count.
     - The Icarus reset test and the logic bench's cold start. The loop bench drives ``div_reset``
       apart from ``pfd_reset``.
   * - 11
     - minor
     - A preset at vdd/2 moves 17.5 mV with the supply.
     - ``vmid`` comes from the same reference as the limiter's window.
     - Row ``band_reach`` at each corner's supply, and the ring survey at both supply extremes.
   * - 12
     - minor
     - The ring at 0.8 mW needed a -157 dB figure of merit for its jitter line, and the regulator's noise line had no
       current to fund it.
     - 2 mW for the ring, 0.6 mW for regulator and limiter, 3.2 mW in all for 2.8 ps rms.
     - Rows ``jitter`` (*pending*) and ``power``.

Second review
-------------

A second reading of the plan, also without simulation, found three more cases. Two are now covered by a row
or a logic case. The third stands in ``signoff/pending`` under its own key.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 40 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 13
     - serious
     - A band chosen cold at -40 C has only the reach left over from its selection error. If the ring slows by 8 %
       as the chip warms to 125 C in lock, the target needs about 18 % of tuning, the limiter clamps and lock is
       lost for good, since only a new ratio starts another search.
     - Size the band reach for the selection error plus the ring's drift over the full temperature and supply
       range at a fixed band code.
     - A project row that searches at one temperature and supply extreme and holds lock at the other
       Project row ``band_drift`` in the ring bench.
   * - 14
     - serious
     - The first band search can start 100 ns after the enables while the bias may take 200 ns, so the first
       count sees a slow ring and ends on a wrong band without setting ``cal_fail``.
     - Simulate bias, regulator and ring on transistors from ``en`` low at every corner and at slow and cold, put
       the measured delay in the model, and make the sequencer wait longer than it.
     - A start-up bench from ``en`` low and the logic bench's cold start (*pending*, key ``case_startup_bias``).
   * - 15
     - serious
     - After a write of a new N, lock can stay high through the band check, since the detector only drops lock when
       the count difference moves by 2. A host that polls lock starts traffic during the change.
     - Clear lock when the write is accepted and hold it low until four good windows after release. Measure relock
       from the write to the next rising edge of lock.
     - The logic bench's relock case (lock falls at the write) and row ``relock``.

Review of the first release
---------------------------

The first release was reviewed by reading every netlist and rerunning the loop bench and the ring at
every corner and at the unpaired crossings. Its findings changed the ring's band plan and the model's
comparison metric.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 40 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 16
     - serious
     - The ring moved 2.7 times between ss and ff at a fixed code, 1.5 times of it from the spread of its ideal
       capacitors, so at ff the search at vmid counted 49 for N = 5 and ``cal_fail`` parked the pump.
     - The band load is now slvt MOS gates held from vdd, which carry no passive spread and stay inverted
       over the swing, in eight equal-ratio steps of about 10 % decoded to a thermometer. At vmid, band 0
       lies at 1.77 to 1.83 GHz and band 7 at 3.38 to 3.65 GHz over the three corners. Over both temperatures
       and both supply extremes of each process the spread grows to 1.50 to 2.09 and 3.03 to 3.99 GHz, most
       of it from the supply, because vmid and the limiter are ratios of vdd.
     - Project row ``search_margin`` (at least 1 count) in the ring bench and row ``lock_cold`` in the model.
   * - 17
     - serious
     - Kvco at 3.2 GHz spanned 2.9 to 8.1 GHz/V, and a trim entry filled only where CI lands left other
       picks near 10 MHz.
     - Every (band, N) entry that any condition can pick (-40 and 125 C, both supply extremes, each corner's
       process, the count off by one either way) is set from that condition's own Kvco in
       ``nikel/ring_survey.csv``, with the code whose worst crossing lies nearest the middle of 10 to 22 MHz.
       The loop bench picks its band by the search rule at vmid and its trim from ``rtl/trim_table.svh``.
       Kvco within one entry still moves about 2.2 times between -40 and 125 C, so over every survey
       condition the crossings span 10.0 to 22.5 MHz. A pump current that rises with temperature would
       remove most of that spread.
     - Rows ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin``; the loop bench's printed band and
       trim.
   * - 18
     - serious
     - Band 7 at ss reached only 7 % over 3.2 GHz at vctrl = 0.50 V.
     - The new band plan puts band 7 at ss at about 4.1 GHz at 0.50 V.
     - Rows ``range_high``, ``ceiling`` and ``ceiling_below_divider``.
   * - 19
     - serious
     - The model's static offset stays under 0.1 ps while the transistors settle at 7 to 15 ps, so a
       largest-difference metric spent most of its 20 % on the static term.
     - Each run is compared after removing its own settled offset (mean over its last 20 reference cycles),
       and the model's table gets a point at the start voltage from the loop bench's own ring runs.
     - Row ``model_agreement``.
   * - 20
     - minor
     - Two swapped trim bits move the pump by at most 1.5 times and often not at all at the codes used.
     - The circuit fault on a model row is a unit slip in the loop filter, which the model takes from the
       circuit.
     - The circuit fault on row ``bandwidth_low``.
   * - 21
     - minor
     - The benches added with the model could pass the 30 minutes of CI.
     - A lean model bench, short block runs, and each bench printing its CPU minutes.
     - The CI time in the README.
   * - 22
     - minor
     - ``loop_two_run_route`` stood pending although every corner projects 12 to 14 CPU minutes.
     - Taken off the pending list.
     - The loop bench's ``projected_cpu_min``.

Findings of the integration runs
--------------------------------

These came out of the runs that completed the specification: the sizing tables, the doubled wire loads, the
datasheet's pin table and the transistor relock. They are findings of those runs, not of a separate review.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 40 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 23
     - serious
     - ``fb`` stayed inside ``nikel_ring``, so the control logic could not be connected to the analog top.
     - ``fb`` is a port of ``nikel_ring``, and every bench loads it with 1 fF for the logic's input. The
       static phase error fell from 6.7 to 2.3 ps at tt with that load.
     - Rows ``static_phase_error``, ``lock_corners`` and ``model_agreement``; the datasheet's pin table.
   * - 24
     - serious
     - With every wire load doubled, ``bandwidth_low`` at ss falls to 9.96 MHz in band 5 at N = 8, because the
       ring's own wires slow it by 0.27 % and move vctrl into the limiter's compression.
     - Not mended. Layout must keep each net inside the ring at or below 0.15 fF, or the survey and the trim
       table must be made again from the extracted ring.
     - ``doc/wire_loads.rst``; ``make wires``.
   * - 25
     - minor
     - At ss the regulator's 960-fin pass device drops 84 mV at 3 mA with its gate at the amplifier's 340 mV
       rail, over the 80 mV budget; the ss table asks 1172 fins.
     - Not mended. The ceiling rows hold with 38 % margin at ss, because the ring draws less than 3 mA there.
     - ``make sizing``; row ``ceiling``.
   * - 26
     - minor
     - In the transistor relock from N = 7 to N = 8, the first down pulse after the release (2.1 ns) takes
       vctrl to 0.07 V where the model reaches 0.24 V, which implies about 55 uA of down current against the
       20.6 uA of trim 7.
     - Not explained yet. Lock still came 0.515 us after the write, as in the model.
     - ``make speed-grade``.

Review of the second-release plan
---------------------------------

This review read the plan of the low-noise reference path against the first release's figures, with hand
calculations and a small linear model of the loop, and simulated nothing. Its findings 27, 28, 31, 33 and 34
concern that path. Findings 29, 30, 32 and 35 to 39 belong to the strobe line, the model's agreement and the
crossings, and are not in this table yet.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 40 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 27
     - serious
     - The jitter budget left out the filter resistor's own noise. An 800 kohm, 5 pF gate filter puts about
       1.2 ps on the output, and an eight-times limiter leaves 3.2 ps of its own, so the plan summed to 5.1 ps.
     - Each filter is sized by its resistor's noise, which falls as 1/(C·sqrt(R)), and by its leakage drop:
       the gate line has 150 kohm and 20 pF (2.6 nV/rtHz at 1 MHz), vmid 400 kohm and 10 pF. The limiter runs
       at sixteen times the current. The estimate lists the two resistors as their own source
       (``bias_filters``).
     - Row ``jitter``; ``test_gate_filter_noise_from_ngspice`` checks the filter's noise as the estimate reads it.
   * - 28
     - serious
     - Four time constants of the bypass leave 5.5 mV on the gate line, 43 mV at vref, which is 6 counts at
       N = 8, and the loop then chases the residual through the filter for microseconds.
     - ``settle`` falls 64 reference cycles after ``bias_en`` (512 since finding 42), on a residual measured
       on transistors. The limiter's own copy of the pump current (460 uA in a 512-fin diode, servoed on the
       bias block's rpump voltage) and 256-fin switches drain the filter.
     - ``make startup`` (vref's offset when ``settle`` falls and at the PFD's release, at most 1 mV). With
       the 512-cycle ``settle`` of finding 42, vref is within 0.33 mV at both moments and the gate line
       within 0.06 mV when ``settle`` falls, at every condition (``doc/design.rst``, Start-up run). Rows
       ``search_margin``, ``static_phase_error`` and ``lock_cold``.
   * - 29
     - serious
     - A DLL cell that carries the ring's whole band load draws at least 0.56 mA, so four cells take
       1.58 mW before their second inverters, the dummy and the output drivers, over the DLL's 2 mW.
     - Each cell is a quarter-scale copy of the ring's stage (60-fin slvt inverters, about 0.17 of each band
       load, decoded from the same ``band[2:0]``), two inverters of about 0.75 of a ring stage each. The
       whole strobe block draws 1.31 to 1.45 mW at tt (lock bench, 2.0 and 3.2 GHz).
     - Row ``dll_power`` at tt, with the power printed at both speed grades at every corner.
   * - 30
     - serious
     - ``clk_dll`` swings 0 to vdd while the cells swing to ``vdl``, so the first cell's edges land early, ``t1``
       comes 6 % of a period early and the strobe's duty is near 58 %.
     - A replica cell 0 on ``vdl`` between ``clk_dll`` and cell 1; the detector compares ``t4`` with ``t0``;
       ``clk_dq`` and ``dqs`` come from ``t0`` and ``t1`` through identical drivers into 50 fF. Cell 0
       still stretches ``t0``'s high phase (56.7 % at ``vdl``/2), so the DLL tap of the output buffer has a
       weak pull-up and a strong pull-down; the outputs' duty is 48.7 to 49.4 % at tt and ss.
     - Rows ``dll_quarter_error`` and ``dll_cell_spread`` (each cell's rising and falling delays) at N = 5 and 8
       at every corner; the duty under mismatch is recorded by ``make dll-match``.
   * - 31
     - minor
     - A vmid filter with its capacitor on vdd lets vref follow 0.45 of any supply step above its corner.
     - The vmid filter's capacitor returns to vss.
     - Row ``supply_pushing`` (stretch) and the estimate's bias line.
   * - 33
     - minor
     - Holding the PFD until ``settle`` falls would lengthen the loop bench's run by about half.
     - The loop bench drives ``settle`` high from its start and low at 36 ns, inside the run before the PFD's
       release at 40 ns. The release moved from 20 to 40 ns, because the bypassed gate line needs about 30 ns
       to recover from the ``uic`` start, so the run is 20 ns (5 %) longer than before.
     - The loop bench's printed CPU minutes and the README's CI time.
   * - 34
     - minor
     - A new limiter within 2 mV of the old transfer can still move its local gain by about 1.3 %, while
       ``bandwidth_low`` at ss had 0.8 % margin.
     - The ring survey and the trim table were made again from the circuits in ``ip/``.
     - Rows ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin``.

Review of the low-noise reference path
--------------------------------------

This review read the netlists, the sequencer and the start-up, jitter and loop scripts of the low-noise
reference path with short block runs, and recomputed the limiter's and the regulator's lines of the jitter
estimate by its own route. Findings 41, 42 and 44 concern CI and the start-up, and finding 40 the matching
of the reference path. Finding 43, the regulator's gain, is not in this table yet.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 40 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 40
     - serious
     - Every absolute level of the loop rested on devices too small for the specification's mismatch. Seeded
       threshold mismatch on bias, limiter and regulator moved ``vref`` at ``vmid`` by 70 mV rms at ss and
       92 mV rms at tt, and ``vpump`` by 34 mV on its 135 mV, so the pump current and every limiter current
       moved about 25 % rms. No bench ran mismatch on these blocks.
     - The ``match`` bench draws threshold mismatch on every device of bias, pump, limiter, regulator and
       ring over 20 fixed seeds at every corner, with rows on the rms of ``vref`` at the preset, of the
       limiter's ceiling and floor, and of the crossing's product. The bias amplifier and the copy servo
       were resized, and the pump's currents are set by resistor ratios. The rows are not met yet
       (``signoff/pending``).
     - Rows ``match_vref``, ``match_crossing``, ``match_ceiling`` and ``match_floor``.
   * - 41
     - serious
     - The held-ring noise run of the jitter estimate got 180 s under a 1 Tohm node shunt and then ran again
       under 1 Gohm, so on a loaded machine the same commit reported the row from another circuit.
     - Every held-ring noise run uses one shunt at every corner, and no time-out chooses a circuit, an option
       or a retry. A time-out only stops a hung run, which then fails.
     - A test that the noise run's deck does not depend on elapsed time, and two model bench runs at
       ff_0p735v_m40c with the same printed figures (``doc/design.rst``, Jitter).
   * - 42
     - serious
     - The start-up run extrapolated the first count's offset, and for the wrong moment. The first count
       starts 40 cycles after ``reg_en``, where ``vctrl`` was still 15 to 48 mV low because the preset
       buffer charges the loop filter from 0 V.
     - ``settle`` stays high for 512 cycles, so the preset has charged the filter before the filters go in
       and before the first count. ``make startup`` takes every count window of the searches from the
       sequencer's constants and prints the mean offsets of ``vctrl`` and ``vref`` over each.
     - ``make startup`` (``doc/design.rst``, Start-up run, and ``doc/startup_run.txt``): over every count window
       ``vctrl`` is within 0.15 mV and ``vref`` within 0.55 mV of their levels at every condition; rows
       ``search_margin`` and ``lock_cold``.
   * - 44
     - minor
     - The README put the limiter's miss of its 2.2 ps line on its copy servo, which gives 0.09 ps, and quoted
       the ring's figure of merit (167.3 to 168.3 dB) as inside 165 to 167 dB.
     - The jitter table gives the limiter's line by device group and quotes the figure of merit as
       measured.
     - ``doc/design.rst``, Jitter.

Review of the matching plan
---------------------------

This review read the plan for the matching of the reference path against the survey's own figures.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 40 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 45
     - serious
     - A 10 mV budget on ``vref`` does not protect the rail bands, which are tightest at cold with low supply
       (band 7 at N = 8 counts 30.2 at ff, -40 °C, 0.665 V, edge at 29) and at heat with high supply (band 0
       at N = 5 counts 33.4 at tt, 125 °C, 0.735 V, edge at 35), and the pump's preset buffer adds 6 to 7 mV.
     - 7 mV rms on ``vref`` at the preset with the buffer included, and a band plan whose eight bands span
       about 2.6 times at ``vmid``, with the search margin judged at both rail conditions.
     - Row ``match_vref`` (not met yet). The band plan is not widened yet.
   * - 46
     - serious
     - Twenty seeds reach about two sigma, so a row on the worst seed would pass a design at twice its
       budget, and a slip in the bias amplifier would usually pass.
     - Rows on the rms over the seeds, and a fault in the bias amplifier aimed at the ``vref`` row.
     - The ``match`` rows are rms figures. The fault waits for the row to be met, since a row that fails
       without it cannot show that it catches it.
   * - 47
     - serious
     - The crossing's budget left out the limiter's gain, which the fold mirror and the half tails move.
     - The crossing is judged as the rms of the product of pump current, limiter gain and ring gain, with
       each seed's limiter slope measured.
     - Row ``match_crossing`` (not met yet).
   * - 48
     - serious
     - The pump current cannot reach 3 % by more fins or overdrive: the up source mirrors a 16-fin diode at
       0.9 µA a fin and the down side passes 4-fin replicas, with no headroom at ss, 0.665 V and ``vctrl``
       0.5 V.
     - Degenerated mirrors, or a current set by a resistor ratio, inside the headroom at -40 °C and 0.665 V.
     - The pump's currents are set by resistor ratios through two-stage amplifiers with 1024-fin pairs and
       loads, inside the headroom at ss and at -40 °C, 0.665 V. Row ``match_crossing`` and its printed pump
       figures; the row is not met yet, because of the limiter's gain.
   * - 49
     - serious
     - A 150 CPU-minute CI budget could not hold: the loop bench took 96 CPU minutes at its 2.5 ps step and
       the model bench about 36, and the fault reruns about 110 more.
     - A budget of 180 CPU minutes in all. Each fault reruns the shortest bench that catches it, the loop
       run is back at a 5 ps step with ngspice's charge tolerance at 50 aC, every transistor run starts from
       the operating point without ``uic`` so that no sweep waits 30 ns for a kicked bias, and the loop
       bench tunes its band with one stepped sweep instead of three ring runs. No row, corner, condition, seed or fault was dropped.
     - The CPU minutes that each bench and fault prints, in the README's CI table: 94.2 in all (faults
       5.7) and 19.1 minutes wall on eight cores in the clean-clone run at commit 58ce428.

Review of the matched pump and the voltage-mode reference path
--------------------------------------------------------------

This review read the pump, bias and limiter netlists and the ``match`` bench, with loop-gain and transient
runs on 100 seeds of bias and pump, and ran the band search on 24 seeds other than the bench's at the three
corners. Findings 56 to 60 concern the planned voltage-mode reference path and are not in this table yet.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 40 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 50
     - serious
     - The pump's regulation loops oscillate on some dies. Each two-stage amplifier cancels its Miller zero
       with a fixed 18 kΩ, while its tail and second stage are fed by 2-fin and 8-fin mirrors
       (``Nrefusrc``, ``Ndsource``, ``Ndtail``). Over 100 seeds of bias and pump at trim 6 and vctrl 0.35 V,
       a loop had negative phase margin on 4 dies at ss, 8 at tt and 24 at ff. One ff die rings near
       1.2 GHz, with ``sx`` between 0.568 and 0.684 V around its 0.630 V set point, and puts -1.28 to
       +1.20 fC a reference cycle into vctrl (about 46 ps either way at trim 6), where the nominal die holds
       0.05 fC. The transistor loop on that die at N = 8 misses the loop bench's lock rule at the end of its
       run, with the ref-to-fb offset still moving 10.6 ps over the last 20 cycles, and draws 5.12 mW
       against 4.65 mW.
     - Tail and second stage as fixed ratios of one wide reference, a single-stage amplifier, or a nulling
       resistor that tracks 1/gm2, with each loop checked for gm2 from 0.4 to 2.5 times nominal.

       Fixed: each amplifier's tail and second stage are fixed ratios of one 32-fin reference, the second
       stage runs at four times the tail (gm2 about eight times gm1) and the zero resistor is 1 kΩ. Over
       gm2 from 0.4 to 2.5 times nominal the loops keep at least 82.6° and 19.4 dB (``make pump-gm2``).
     - Project rows ``match_phase_margin`` (least phase margin over every amplifier loop and seed, at least
       45°) and ``match_gain_margin`` (least gain margin, at least 6 dB) of the ``match`` bench,
       which breaks each amplifier loop at its input with a zero-valued injection (Middlebrook's method) on
       every seed at every corner. ``make die-loop`` runs the transistor loop on a seeded die outside CI:
       seed 4 at ff did not lock with the old pump and locks with the new one.
   * - 51
     - serious
     - The ``match`` bench took the pump's currents from one operating point a seed, so at ff it printed
       1.15 % rms for a set of seeds in which six dies oscillate. No CI bench ran an unstable die.
     - A loop-gain run a seed for every amplifier loop of bias, pump, limiter and regulator.

       Fixed: the ``match`` bench measures every such loop on every seed, and with the redesigned pump the
       least margins are 73.1°, 83.2° and 63.0° and 26.5, 30.0 and 23.2 dB at tt, ss and ff.
     - Rows ``match_phase_margin`` and ``match_gain_margin``, and the circuit fault
       ``pump_second_stage_mirror`` in the pump's bias network, aimed at ``match_phase_margin``.
   * - 52
     - serious
     - When a start with a large phase error makes ``fb`` slip a cycle during acquisition, the loop bench
       stops with "no fb edge within half a reference period of the ref edge", so a loop that slips once
       and then locks cannot be judged.
     - Count and report the slip, and judge the lock rule at the end of the run.
     - A test of the loop bench's measure with a known slip (``tests/test_measure.py``, the ``test_slip_``
       and ``test_lock_`` cases).
   * - 53
     - serious
     - The model bench's ring table counts edges in a fixed 2 ns window at each point, so a ring below about
       1.5 GHz gives fewer than three edges and the bench stops (band 0 at cold with low supply and the
       passives at 1.2).
     - A window sized by each point's frequency.
     - A test of the model's ring-table measure at 1 GHz (``tests/test_params.py``), and the model bench at
       ss, -40 °C with the passives at 1.2, where band 0 measured 0.840 to 1.406 GHz.
   * - 54
     - serious
     - With bias, pump, limiter and regulator seeded, the band search on 24 seeds other than the bench's set
       ``cal_fail`` at N = 8 on one die at tt and at ff, where ``vref`` moved -65 and -68 mV and band 7
       counted 25.7 and 25.9 against the edge at 29. The same die passed at ss with 0.18 counts to spare.
       N = 5 never failed, and band 7 at the ceiling stayed at 3.915 GHz or more at ss. With ``vref`` at 17
       to 23 mV rms, about one die in thirty fails calibration at the reset ratio.
     - The voltage-mode reference path of the plan, which brings ``vref`` to 7 mV rms. It is not built: the
       voltage-mode limiter is later work, and until then about one die in thirty can fail calibration at
       the reset ratio.
     - Open. The ``match`` rows (``match_vref`` not met, in ``signoff/pending``) and the band plan at the
       rails with the ``match`` rms.
   * - 55
     - minor
     - The pump netlist's comments and the failure notes claimed at least 9 dB of gain margin for the
       pump's regulation amplifiers, where 8.4 to 8.6 dB were measured at ff and -40 °C, and the README gave
       the preset buffer an 18 µA tail where the netlist has 36 µA. At vctrl 0.20 V the buffer's tail keeps
       only 5.7 mV at ff and -40 °C, and ``dump`` sits 4.2 to 5.8 mV above vctrl.
     - The failure notes give the gain margin as measured, and the design notes give the buffer's 36 µA
       tail. The redesigned pump's netlist states the margins that ``make pump-gm2`` measured. The tail's
       headroom is not mended: an slvt pair kept 16 to 31 µA at 0.20 V but moved ``dump`` 10.7 to 15.8 mV
       off ``vctrl`` at 0.50 V and 0.665 V, so the lvt pair stays.
     - The corrected text: ``doc/failures.rst`` (Pump set by resistor ratios does not lock) and
       ``doc/design.rst`` (Start-up run, and Start-up under Control logic).
   * - 61
     - serious
     - ``rst_n`` released 50 ns after vdd leaves the ``vmid`` filter empty: at ss, -40 °C and 0.665 V the
       searches run on a low ``vref``, set ``CAL_FAIL`` and park.
     - Hold ``rst_n`` 40 µs after vdd (datasheet, Start-up).
     - ``make startup-ramp``.
