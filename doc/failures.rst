Design failures
===============

Each entry is a failure met while designing or integrating a block, with its cause and its fix. Block
figures come from the decks in ``benches/blocks/`` at the corner named; integration figures come from the
loop bench and from ``model/swap.py``.

Blocks
------

Ring gain too steep with rvt devices
   Cause: at vreg near 0.47 V an rvt ring sits close to threshold, and its gain from vreg reached about
   28 GHz/V at 3.2 GHz (``ring_tune``, tt). Fix: slvt inverters, which bring it to about 13 GHz/V.

Ring too slow at the slow corner
   Cause: the first capacitor set left ss 5 % short of 3.2 GHz at the top of vreg. Fix: the fastest band
   was sped up to 4.5 GHz at tt, so that 3.2 GHz lies in band 5 at tt and band 7 at ss.

Limiter gain and ceiling low
   Cause: drain-induced barrier lowering in the tail sinks kept the input pair from steering fully (gain
   0.39, ceiling 0.52 V at tt, ``limiter_dc``). Fix: a 24 uA tail, 13 kohm of degeneration instead of 17 kohm
   and a 20-fin output mirror (gain 0.453 at tt).

Regulator crossing too low
   Cause: the amplifier current and the compensation were sized for a lighter load, and the crossing was only
   100 to 225 MHz (``regulator_loop``, tt). Fix: twice the amplifier current, 0.2 pF of compensation instead of
   0.5 pF, and 0.6 pF on vreg instead of 1 pF.

Regulator dropout
   Cause: 560 fins of pass device dropped 92 mV at 3 mA and 0.665 V. Fix: 960 fins.

Regulator leaking when disabled at 125 °C
   Cause: the amplifier tail held the pass gate below vdd with ``en`` low, so vreg stayed at 0.23 V at ss.
   Fix: a switch on the tail, driven by ``en``.

Regulator noise with a larger amplifier alone
   Cause: the jitter estimate gave the regulator 2.5 ps at tt (trim 3), and its ``.noise`` contributions
   (``vreg.txt`` of the estimate's supply run) put the lead on the channel noise of the pair and the mirror,
   4.6 and 4.1 nV/√Hz each on vreg at 10 MHz. Their flicker was under 0.6 nV/√Hz each. Four times the tail
   current, with every amplifier fin count four times larger, halved that noise, but with 0.2 pF of
   compensation the loop then crossed at 3.6 GHz at ff with the light 1 mA ring and kept only 30° of margin
   (``regulator_loop``). At 1.2 pF the margin came back only to 56°, because the vreg pole of the light
   ring (200 ohm and 0.6 pF) lies near 1.3 GHz, and the 3 mA ring at ss fell to 97 MHz of closed-loop
   bandwidth. Fix: 350 ohm in series with 0.25 pF places a zero near 1.8 GHz, which gives at least 65° and
   350 MHz at every corner and load.

Fewer pair fins for the dropout at ss (not adopted)
   With 48 or 32 pair fins instead of 80, the higher current density pulls the tail and the pass gate's low
   rail down, and the dropout at 3 mA and 0.665 V at ss fell from 83.8 to 78.5 or 74.7 mV
   (``regulator_dc``). The regulator's share, from the estimate's supply run at tt, rose to 1.42 or 1.61 ps,
   so the pair keeps 80 fins and the dropout stays with the pass device.

Larger pass device for the bandwidth at ss (not adopted)
   Cause: with 1.2 pF of plain compensation, the 3 mA ring at ss reached only 97 MHz because the loop gain
   there is about 4. A pass device of 1200 or 1600 fins took the dropout at ss to 69.4 or 54.0 mV but the
   bandwidth only to 105 or 121 MHz. Fix: the compensation zero above.

Pump up and down currents 18 % apart
   Cause: the down sinks mirrored from a plain diode, whose drain voltage differs from vctrl. Fix: a replica
   path with a small amplifier that sets the sinks' gate (``pump_match``, worst 2.5 % at ss).

Pump amplifiers dying near vctrl = 0.5 V
   Cause: pmos input pairs ran out of headroom at 0.7 V. Fix: nmos slvt pairs at low fin density, folded
   through a slvt pmos mirror.

Extra down current at the slow corner
   Cause: off slvt trim switches leaked about 3 % of the current at 125 °C. Fix: lvt switches.

Preset oscillating
   Cause: in preset the replica amplifier compared against vctrl, so the pump's own imbalance fed back
   through vctrl. Fix: it compares against the buffer's input.

Bias start-up kick leaking into the core
   Cause: at ff, -40 °C and high vdd the kick device stayed partly on and raised ``ibias_amp`` by up to 20 %.
   Fix: a 1 um pull-up against a 16-fin sense device, so that the kick turns fully off once the core runs.

Bias operating point failing cold in shutdown
   Cause: the reference amplifier's tail floated with ``en`` low. Fix: a pull-down on the tail.

PFD reset pulse too wide
   Cause: 40 nm flip-flops and a one-fin ``upb`` path gave a 74 ps reset pulse and 16 ps between ``up`` and
   ``upb``. Fix: 20 nm flip-flops and reset loop, a slow ``up`` inverter against a fast two-inverter ``upb``
   path (32 ps pulse and at most 1.3 ps skew at tt, ``pfd_offset``).

Divider output glitch
   Cause: the plain nine-transistor TSPC output dips about 0.2 V at each clock edge while it holds high.
   Fix: ``fb`` comes from a series-pmos NOR of ``qb0`` and ``reset``, which keeps the bump under 4.5 mV.

Divider lock-up states
   Cause: a plain twisted-ring counter has illegal loops at N = 6 and 8. Fix: the q1 and q2 taps are also
   enabled while q0 is low, which pulls every state into the count within a few cycles.

Band plan
---------

The band plan was redone after the review of the first release. Each attempt below was measured with the
ring, its output buffer and a divider load at vreg levels that the limiter gives at vctrl 0.20 V, vmid and
0.50 V of each corner (ss at 125 and -40 C, tt, ff at -40 and 125 C, all with the passives at 1.0).

Ideal band capacitors (first release)
   Cause: the ±20 % spread of the ring's ideal capacitors moved the ring 1.5 times between ss and ff on
   top of the devices' own spread, and binary weights gave steps from 25 % down to 9 %. At ff the search
   counted 49 at N = 5, far outside its ±3 acceptance. Fix: the next two attempts.

MOS gates on the stage nodes, channel switched to vss
   Cause: slvt gates of 500 nm length replaced the capacitors, which removed the passive spread (band 0 at
   vmid within 25 % over the corners). The gate capacitance grows with the swing, though, so a higher vreg
   also loads the ring more. The reach from vmid up to 0.50 V fell to 6 to 10 % (ff at 125 C worst), under
   the 11 % of the band reach row, and the ring drifted 15 to 18 % between -40 and 125 C at ss and ff.
   Fix: the next attempt.

MOS gates held from vdd, channel on the stage nodes
   The gates of the load devices are tied to vdd (fixed part) or switched to vdd by pmos switches, and
   their channel sits on the stage node. Each device then sees 0.2 to 0.7 V of gate drive over the swing
   and stays inverted, so its capacitance is nearly flat and the same at every corner. Band 0 at vmid now
   runs at 1.71 to 1.83 GHz over all five conditions and band 7 at 3.37 to 3.65 GHz, the drift between
   -40 and 125 C at vmid is at most 4 %, the reach from vmid is at least 17 % both ways, and the search keeps at
   least 1.5 counts of margin at every N. Seven thermometer segments in 10 % steps replaced the binary
   weights.

Jitter
------

The jitter row is an estimate from ``.noise`` and simulated sensitivities (``nikel/jitter.py``, run by the
model bench at tt). Each attempt below was run at tt with band 6, vctrl 0.3458 V and 7.02 GHz/V, with the
trim (3) from the estimate's own formula. With the trim that the logic's table gives (7), the model bench
now reports 33.7 ps.

Bias noise through the limiter (38.1 ps rms)
   Cause: the pump-current servo of the bias block (its two-fin amplifier and ``rpump``) is the noisiest
   source in the loop band, and it reaches ``vref`` through every pmos current source of the limiter, whose
   9.6 kohm load turns it into 36.6 ps. The limiter's own devices add 9.8 ps and the regulator 2.5 ps.

Larger compensation in the bias block (18.9 ps rms)
   A 2 pF compensation capacitor on the servo's output, with 20 pF on its reference divider, cut the bias
   share to 15.9 ps. A larger capacitor slows the bias start past its 200 ns budget, and the divider alone
   gave only 35.0 ps, so this was not kept.

Filtered bias in a limiter of one eighth the impedance (4.91 ps rms, not adopted)
   An 800 kohm and 5 pF low-pass on the limiter's own copy of ``ibias_pump``, with a start-up bypass, and every
   limiter current eight times larger with its resistors eight times smaller, left bias 1.1 ps, limiter 3.7 ps
   and regulator 2.5 ps, for 4.91 ps in all, with the transfer within 1.1 mV of today's at every corner and
   the limiter and regulator at 0.56 mW. It was not put in ``ip/`` then: every transistor bench starts its
   transient from ``uic``, whose inconsistent first step moves the filter node by 1.65 mV, and the 4 us filter
   then held ``vref`` about 13 mV low for the whole run (a ring run at 2.995 instead of 3.201 GHz). The
   second release adds the ``settle`` bypass for this (below).

Low-noise reference path
   The second release puts the filtered limiter into ``ip/``. Its attempts, each measured with
   ``benches/blocks/limiter_dc.sp`` or a transient of bias, limiter and regulator from a ``uic`` start:

   Gate-line filter of 2 Mohm and 10 pF. Cause: the kit's devices model gate tunnelling (``igcmod = 1``), and
   the 1136 source fins on the gate line leak about 0.5 nA at 125 C, which dropped 1.03 mV across the resistor
   at ss and 8 mV at vref. Fix: 150 kohm, which leaves 0.08 mV across it at 125 C and 0.735 V, with 40 pF
   and then 20 pF (below).

   Bypass of 16 fins a side. Cause: a ``uic`` start sets node voltages but not the devices' charges, so the
   first step injects the sources' gate charge into the gate line (0.34 mV at tt), and the weak switch
   drained it over about 100 ns. Fix: 64-fin and then 256-fin switches with a strong copy diode. Benches
   close the bypass from their start (``settle`` high).

   Copy of ``ibias_pump`` through a pmos, nmos and pmos mirror chain. Cause: at 0.665 V the copy's pmos and
   nmos cannot both see their references' drain voltages, and the kit's short devices follow drain voltage
   strongly, so the copy's gate voltage moved -2.95 to +1.96 mV from ``ibias_pump`` over temperature and
   supply (``copy_err`` deck, ss). That is 5 % of the limiter's currents and 15 mV at vref at ss, -40 C,
   0.665 V, where band 7 would then count under the search's acceptance at N = 8. lvt or slvt nmos, or
   200 nm nmos, moved the error but did not remove it. Fix: a follower copy (below).

   Follower copy on the bias block's servo gate. A sixteen-times twin of the bias block's pump follower
   copied the current within 0.35 mV of transfer at every corner, but its 256 fins on the servo's gate took
   the injected charge of a ``uic`` start, and the bias servo's 1.7 uA amplifier needed tens of ns to
   recover (the gate line 0.3 mV off at 20 ns, vref 2 mV). A four-times faster servo amplifier halved that.
   Fix: the limiter's own servo, an amplifier of 14 uA that forces the bias block's rpump voltage
   (``vpump``) across a thirty-second of rpump, so the copy is a ratio of resistors and the bias servo
   carries no extra gate. The copy then sits within 0.11 mV of ``ibias_pump`` except at 125 C and 0.665 V
   (-0.8 mV at ss), and the gate line is 0.03 to 0.06 mV from its level 30 ns after a ``uic`` start. The
   benches therefore measure ring runs from 30 ns and release the loop bench's PFD at 40 ns.

   vmid filter of 4 Mohm and 1 pF. Cause: the pair's gate charge at the ``uic`` start moved the filtered vmid
   by 2.5 mV, and the bias block's 250 kohm divider drains it only over microseconds, bypass or not. Fix:
   400 kohm and 10 pF, the same corner, which leave 0.25 mV (0.11 mV at vref).

   Transients from a solved operating point instead of ``uic``. Cause: with the divider in the circuit
   ngspice found no initial point (timestep too small at ``xbias.enb``). Not adopted; the bypass serves.

   Start-up run at a 10 ps step. Cause: ngspice stopped with timestep too small on ``vpreset`` at 64 ns,
   while the pump's preset buffer charged the loop filter. Fix: the 5 ps step of the loop bench. With 20 ps
   edges on the logic outputs it then stopped at ``reg_en``'s rise at ss and -40 C. Fix: 50 ps edges, as a
   standard cell gives, and a repeat at 2.5 ps.

   ``vref`` when ``settle`` falls (25 to 51 mV off, not mended). Cause: from reset, ``vctrl`` starts at
   0 V, and the pump's preset buffer charges the loop filter toward ``vmid`` with about 200 ns, so ``vctrl``
   is 51 to 93 mV low when ``settle`` falls at 162 ns and 12 to 39 mV low when the N = 5 search starts
   counting. The filters themselves settle in time (gate line within 0.07 mV). The logic bench's
   behavioural model pulls ``vctrl`` to the preset with 5 ns, so it does not show this. Fix not made yet: a
   ``settle`` of about 400 cycles, or a faster preset, and a new start-up run.

Impulse-sensitivity check
-------------------------

``make isf-check`` (``nikel/isf_check.py``) injects a seeded white current on the ring node at tt, band 6,
and compares the growth of the accumulated jitter with the prediction from the estimate's own kicks. The
attempts below were made while the check was built.

Seed set with ``rndseed``
   Cause: ``set rndseed`` in ``.spiceinit`` or in the control block did not seed ``trrandom`` in ngspice 45,
   and two runs of one deck gave different waveforms. Fix: ``setseed`` in the control block before ``tran``.
   A repeat of the whole noise deck with one seed now gives the same file, and another seed a different one.

Noise held for one sample interval
   Cause: a 1.5 ps sample interval puts a breakpoint on every sample, after which ngspice restarts with a
   tenth of the step, so a 40 ns run took 3.2 times the CPU of the kick run per ns. Fix: 20 ps samples,
   which take 20 % fewer steps than 10 ps samples. Their roll-off costs 0.06 dB over the sensitivity's
   harmonics.

Noise started after the settling
   Cause: ``trrandom`` with a delay stayed at zero for the whole run, and with a breakpoint placed at the
   delay it drew one sample and held it, because its chain of breakpoints needs time points exactly on its
   sample grid. Fix: the noise runs from the kicked start, so the
   start-up leaves each seeded run part of a cycle off the noiseless one (43 ps in one run). Edges are
   paired with the noiseless run read at the first edge's fractional count, which keeps its settling out of
   the offsets.

Four seeds of 125 ns at a 10 ps sample interval (+0.52 dB)
   The measured slope was 9.41e-16 s^2/s against 8.35e-16 s^2/s predicted, but the run took 28 CPU minutes
   on the loaded machine. Fix: three seeds of 110 ns at 20 ps.

Fit from a lag of one cycle
   Cause: weighted by the random walk's covariance, the fit rests on its first two lags, while the ring's
   edges take about three periods to settle after a kick. Fix: the fit starts at four cycles, as the kick
   fit does after its three periods.

Noise runs read from 12 ns with the filtered limiter
   Cause: the limiter's copy of the pump current and its bypassed gate line recover from the kicked start
   over about 30 ns, so the noiseless run's edges drifted by as much as the noise, and the floor stood 1.3 dB
   under the measured slope. Fix: edges from 40 ns, with runs of 140 ns.


Model agreement
---------------

The loop bench runs the model from its own start state and compares the two phase-step responses after
removing each run's settled offset. Each attempt below was run with ``signoff sim ... loop``.

PFD released with the divider (50 % at tt)
   Cause: the transistor run starts from ``uic`` with the ring kicked, and the regulator was still
   recovering, with the ring about 4.5 % fast, when the step arrived 2 ns later. The model has no such start.

PFD released at 20 ns (22.9 % at tt, 44.0 % at ss, 7.6 % at ff)
   The model closes the first cycles of the step about 1.5 times faster than the transistors (24 against
   15 ps a cycle at tt). The ring in the loop runs below the tuning curve that the ring runs measured: at ss
   it ran 7 MHz (0.2 %) below it before the release and 5 to 10 MHz below it through the step, which adds
   about 5 ps of lag a reference cycle that the model does not see. The loops also settle 1.7 mV (tt) and
   2.9 mV (ss) above the start voltage that the ring runs gave. The ring runs measure 6 to 26 ns after a
   ``uic`` start, so a slow settling of the bias block after that start is one candidate.

PFD released at 60 ns (no figure, tt)
   The transistor response was the same within about 1 ps a cycle as with the release at 20 ns (98.9, 84.3,
   69.5 and 57.7 ps over the first four cycles), so a drift that ends within 60 ns does not explain the gap.
   The model's probe run misplaced its reference at this release (first offset -339 ps), so this attempt
   gave no agreement figure. The offset between the loop's ring and the ring runs is the open cause. Both
   this row and the jitter row's filtered limiter call for transients that start from a solved operating
   point.

Ring runs with the loop's own settle timing (7.4 % at tt, 7.4 % at ss, 8.6 % at ff; met)
   With the filtered limiter, the loop bench's ring runs drop ``settle`` at 36 ns as the loop does and
   measure from the PFD's release at 40 ns, so the tuning point that sets C1 and the model's start
   frequency is the state the loop starts from. The loops then settled within 0.1 to 0.5 mV of their
   start voltage (1.7 to 2.9 mV before), and the row was met at every corner (``signoff sim ... loop`` at
   commit bed0e4a). The offset of the first release came from ring runs that measured 6 to 26 ns after
   the ``uic`` start, while the bias block and the limiter's unfiltered sources were still recovering, and a
   loop that ran on after that recovery.

Integration
-----------

Operating point singular with the divider
   Cause: the kit's devices come through OSDI and add no gmin, so the divider's dynamic nodes have no DC path
   and the operating point ends in NaN. A 100 Mohm shunt on every node (``rshunt=1e8``) cured it at tt but
   not at ss, and 10 Mohm moved the ss ring run's frequency by 2 %. Fix: the loop bench finds the operating point
   with the divider replaced by its input load and 100 Mohm shunts, then starts the transient from those
   node voltages with ``uic`` and no shunt. The divider starts from zero and is held in reset for the first
   2 ns.

Ring run stalling on an unloaded divider tap
   Cause: with nothing on ``clk_div`` the buffer's tap switched so fast that the time step collapsed
   (timestep too small at 4 ns). Fix: the ring runs load ``clk_div`` with the divider, its real next stage.

Swap to the transistor divider
   Cause: the Verilog-A oscillator's output drove the divider's clock gates with no source impedance, and the
   operating point ended in NaN. Fix: 100 ohm between the oscillator and ``clk_div``.

Mismatched operating points at the fast corner
   Cause: with a ``delvtrand`` on every ring and buffer device, Newton failed for 3 of 40 seeded operating
   points at ``ff_0p735v_m40c``, and at tt a change of 0.04 mV in vctrl decided whether one solved. Fix: the
   duty bench solves each seed from the nominal point as a nodeset, then without it, then with 1 Gohm shunts,
   and repeats a transient stopped by timestep too small (at node ``xbias.enb``) once at half the step.

Pump bench ripple against the time step
   Cause: at a 5 ps maximum step the drift of C1 per reference cycle was not monotonic in the fb offset
   (about 1 uV a cycle, or 0.5 ps of offset), so the lock search wandered, and the first harmonic read
   39.0 uV against 26.4 uV at 2.5 ps and 27.9 uV at 1 ps. A 1 ps step stopped with timestep too small at a
   reference edge. Fix: the pump bench runs at 2.5 ps, keeps its secant inside the first bracket, and
   repeats a stopped run once at 2 ps. About 0.5 dB of numerical spread remains on the spur.

Limiter fault that stalled the floor
   Cause: the first planted limiter fault wrote the load resistor as 6.9k instead of 9.6k. It took the
   ceiling to 3.02 GHz at ss, but it also took the floor's vref to about 0.27 V, where the ring gave no
   edges at -40 C, so 11 of the limit bench's 24 runs ended in an error. Sign-off counts a run that gives
   no value as an error, not as a failed row, and did not count the fault as caught. Fix: the planted fault
   is now the limiter's tail feed written with 7 fins instead of 27, which lowers the ceiling (2.5 to 3.5 GHz
   over the conditions) and leaves the floor alone. One of its runs (tt, -40 C, 0.735 V, rscale 0.8) then
   lost its operating point, so every operating point that fails under 10 Gohm shunts is now solved once
   more under 1 Gohm, and that run measured 3.23 GHz.

Logic flow
----------

Hold uncertainty on the logic
   Cause: with 50 ps of hold uncertainty on every clock, the post-CTS repair added 346 hold buffers and then
   stopped at its buffer limit (RSZ-0060), with ``fb_binary[0]`` and ``fb_gray[0]`` still about 12 ps short.
   Fix: the constraints keep the 50 ps uncertainty for setup only, and the flow repairs hold with a 30 ps
   margin (``HOLD_SLACK_MARGIN``). The routed block then met hold by 32 ps at the fast corner.

Corner report written with report_units
   Cause: the bench's corner script sent ``report_units`` to a file with ``>``, which OpenSTA rejects
   (STA-0564). Fix: the script writes its report between ``sta::redirect_file_begin`` and
   ``sta::redirect_file_end``.

Layout fault that the flow rows did not catch
   Cause: the first layout fault tried left the fast corner out of ``CORNERS``, so that hold is never
   repaired there. The routed block still met hold at the fast corner by 27 ps (``gray_meta`` to
   ``gray_sync``), because even before repair its shortest fast-corner path held by 27.7 ps, so no row
   failed. It was not registered. Fix: the registered fault writes the Gray bus's bound in ns in the ps
   constraint file, and ``flow_setup`` fails at both corners (-0.149 and -0.065 ns in a run before the fb
   period was set to 860 ps).

Swap stages
-----------

No swap broke lock. Each stage of ``model/swap.py`` at tt locked within the 400 ns run: PFD alone (static
phase error 6.8 ps), PFD with pump and bias (0.2 ps), and PFD, pump, bias and divider (8.8 ps). The last
swap first failed at the operating point, as described above.

Loop at the fast corner
   Cause: the OSDI devices add no gmin, and at ff_0p735v_m40c the loop run stopped with "timestep too small"
   at a reference edge (near 12 ns in one start and 165 ns in another). Gear integration, a 2 ps step, a
   tighter reltol, a smoother reference edge and 100 Gohm shunts all stopped too, within 200 ns. Fix: every
   loop and ring run keeps 1 Tohm on every node (``rshunt=1e12``), the conductance that gmin would give. The
   fast corner then locks, and its leak from vctrl (under 1 pA) is far below the pump's mismatch.

Loop at the fast corner with the new ring
   Cause: with the MOS-gate ring and the PFD released at 20 ns, the ``ff_0p735v_m40c`` loop run stopped with
   "timestep too small" at 69.5 ns, with trouble at node ``ref``, the 200 ohm reference input that had only
   the PFD's gates on it. A tighter tolerance stopped earlier. A 5 fF wire on ``ref`` and 50 ps reference
   edges each let the run pass 120 ns. Fix: the loop bench loads ``ref`` with 5 fF of wire, and the whole
   400 ns run then locked at ff (static phase error 6.8 ps).

Loop at the fast corner in band 6
   Cause: with the new survey the search picks band 6 at ``ff_0p735v_m40c``, and the loop run at a 5 ps
   step ended with the ref-to-fb offset alternating by about 1.5 ps from one reference cycle to the next
   (offset drift 1.77 ps over the last 20 cycles), so the lock rule failed. The same run with the first
   release's regulator, or with the limiter's copy servo fed through an RC, wandered alike, while band 5 at
   the same corner locked (0.001 ps). At a 2.5 ps step band 6 locked with a drift of 0.006 ps, so the
   wander was numerical. Fix: the loop bench and its ring runs use a 2.5 ps step.

Held-ring noise run timing out at ff in CI
   Cause: at ``ff_0p735v_m40c`` the estimate's held-ring ``.noise`` run finds no operating point under
   1 Tohm shunts. Alone it failed within seconds and was run again under 1 Gohm, but in the clean-clone CI
   run, with every bench sharing the machine, the search for the point outran the run's 600 s limit, and the
   model bench at ff gave no figures. Fix: a first try limited to 180 s, then 1 Gohm.

Logic bench calibration-failure case
   Cause: the case slowed the ring table to half speed, which was meant to fail N = 8 alone. With the
   measured table, half speed also fails N = 6 and 7, as the search rule says, so the case's expectation
   (only N = 8 fails) no longer described its stimulus. Fix: the case now slows the table to 0.76, inside
   the 0.72 to 0.81 band where only N = 8 fails, and keeps its checks.

CI time
-------

The whole of CI must fit 180 CPU minutes as the benches print them, so that a two-core machine finishes
it. Each attempt below was measured with ``signoff sim`` at one corner while other runs shared the
machine, so its CPU minutes read higher than a clean-clone run's and only their ratios carry over.

Pump bench gain taken as a chord
   Cause: the pump bench took its band, control voltage and Kvco from the loop bench's target search, 60 ns
   ring runs at a 2.5 ps step (about 15 CPU minutes a corner), and Kvco was the chord of the secant's last
   two points. At tt they were 0.300 and 0.346 V, where the tuning curve bends from 7.33 to 6.52 GHz/V, so
   Kvco read 4 % high and the spur 0.3 dB high. Fix: one stepped run counts every band at ``vmid``, one
   more holds four levels 35 mV apart in the picked band, and Kvco is the slope at 3.2 GHz of the quadratic
   through the points that bracket it. The band and trim are the same at every corner, the spur moved by
   at most 0.3 dB, and the bench takes about a third of its CPU time.

Divider runs of the limit bench at a coarser step
   Cause: with the divider deck at a 7.5 to 20 ps maximum step, ngspice stopped with timestep too small at
   the clock node ``ring`` (at 0.1 to 30 ns). Each condition already ends both searches after one divider
   run, and a 15 ns start of the ring run would read the floor 1.2 % high at ss while it still creeps.
   Fix: none. The limit bench keeps its 5 ps step and its 30 ns start.

Limit bench ceiling read 2.5 ns after the floor
   Cause: the bench's ring run steps from the floor (band 0, ``vctrl`` 0) to the ceiling (band 7, ``vctrl``
   at vdd) and measures 2.5 ns later. At tt, -40 °C, 0.735 V and ``rscale`` 0.8 the ceiling reads
   5.6293 GHz against 5.6551 GHz when settled, 0.46 % low. That is on the safe side for row ``ceiling`` and
   0.46 % optimistic for ``ceiling_below_divider``, which has at least 200 % of margin. At ss the two orders
   agree within 0.01 %. Fix: not made, because a longer settle costs CPU time.

Loop filter zero from a least-squares fit
   Cause: the first ``filter`` bench fitted one zero and one pole to the AC sweep of the filter's impedance
   by linear least squares. In a test, a small extra pole at 20 GHz moved the fitted zero from 2.2 to
   200 MHz. Fix: the bench finds the two frequencies where the impedance's phase crosses -45 degrees and
   solves the zero and the pole from them (their sum is fp - fz and their product fz·fp), which is exact
   for one zero and one pole. The same 20 GHz pole then moves them by 0.02 % and 1.3 %.

Start-up run at a 10 ps step
   Cause: the start-up run is half bias wait with the ring stopped, so a coarser step was tried to halve its
   cost. At 10 ps every condition stopped at 64 ns with timestep too small on the PFD reset source's
   branch, during the bias start. Fix: the run repeats on that message at 5 ps, the step of the earlier
   start-up runs.

Loop at the fast corner in band 6 at 5 ps
   Cause: at a 5 ps step, the charge that the pump put on ``vctrl`` in each reference cycle grew with the
   ref-to-fb offset 8 to 10 times faster than the pump current gives (0.8 to 1.2 mV/ps for offsets of 3 to
   7 ps, where the up and dn pulses overlap), while the PFD's pulse widths moved as they should. The loop
   gain per reference cycle was then about 1.9 against 0.23 by design, close to the discrete limit of 2,
   and the offset wandered in two- to five-cycle patterns (drift 1.77 ps). Trap damping (``xmu=0.45``, drift
   2.18 ps) and a 5.03 ps step (1.84 ps) did not change it. ``trtol=1`` locked with 0.43 ps of drift but the
   same gain, so it holds by a small margin and was not adopted. Gear and ``xmu=0.4`` stopped with timestep
   too small at node ``ref``. Fix: none at 5 ps. The loop bench keeps its 2.5 ps step, where the offset holds
   within 0.01 ps. These runs used the bench's own decks at ff with only the step and options changed.
   A later run at a 3.125 ps step (``benches/loop.py --corner ff`` with the bench's band, ``vctrl`` and gain)
   locked with 0.378 ps of drift, a static phase error of 5.68 ps and a model error of 15.1 %, against
   0.01 ps, 5.25 ps and 17.5 % at 2.5 ps. The wander is already visible there, so the step was not adopted
   for a fifth of the run's CPU time.

Loop at 5 ps under the default charge tolerance
   Cause: ngspice's truncation-error check weighs each capacitor's charge error against reltol times its
   charge plus ``chgtol``, whose default is 10 fC. The PFD's and pump's nodes hold a few fF, about 1 fC of
   charge, so their error never counted, almost every accepted point was a maximum step, and the pump's
   charge in each cycle followed where the up and down edges fell on the grid. This is the wander of the two
   entries above. On 140 ns runs at ff in band 6, started 5 ps from lock, the second difference of the
   ref-to-fb offset over the last 20 cycles was 2.74 ps rms at 5 ps and 0.15 ps at 2.5 ps. With ``chgtol``
   at 3e-16, 1e-16, 5e-17 and 1e-17 it was 0.74, 0.35, 0.18 and 0.12 ps, for 55, 62, 69 and 87 % of the
   2.5 ps run's points. ``trtol=1`` alone gave 2.26 ps, ``chgtol`` 1e-16 at 4 ps 0.13 ps for 70 %, and
   ``chgtol`` 1e-16 at 7 and 10 ps stopped in the prerun. Fix: the loop runs take a 5 ps maximum step with
   ``chgtol`` at 5e-17 (``LOOP_OPTIONS`` in ``nikel/loop.py``). The whole loop bench then locked at every
   corner with an offset drift of 0.31, 0.22 and 0.26 ps (tt, ss, ff) and took 56 to 71 % of the 2.5 ps run's
   points, and its static phase error moved from 1.08, 3.64 and 5.25 ps to 1.53, 3.22 and 5.14 ps.

Model's phase-step run at a 20 ps step
   Cause: the model's phase-step run, the one that the loop bench compares with the transistor loop, took a
   20 ps maximum step, and its own pump charge per cycle also followed the grid. Its response wandered by
   about 1 ps from cycle to cycle, and from the same deck at tt the trough of the response was -10.9, -12.6,
   -14.3, -14.1 and -14.7 ps at 20, 5, 2, 1 and 0.5 ps. Fix: the phase-step run takes a 2 ps step (about 12 CPU
   seconds). Against the same transistor runs the model error at tt, ss and ff fell from 12.8, 9.0 and
   14.6 % to 9.1, 4.9 and 11.0 %.

Thirty nanoseconds at the start of every ring run
   Cause: every ring sweep, limit run and loop run starts with ``uic`` from the node voltages of an operating
   point solved with the ring stalled, and measures only after 30 to 40 ns. The operating point also solves
   the kit's internal device nodes (names with ``#``, such as the drain, source and thermal nodes), but the
   ``.ic`` lines carry only the circuit's nodes, so with ``uic`` those internal nodes start from 0 V. In a
   band 6 run at ss with ``vctrl`` at vmid, ``vref`` started 14 mV high and the limiter's gate line 3 mV low,
   and both crept back with a time constant of about 6 ns, so the ring was 0.07 % fast at 30 ns. The same
   deck without ``uic``, where ngspice solves the start with the ``.ic`` nodes held, had ``vref`` and the gate
   line flat from the first window (2 to 6 ns) and the ring within 0.04 % of its 60 ns frequency from 6 ns on. At
   ff and -40 °C that start failed, singular at the divider's thermal node ``nout3#t`` and ``fb``, because
   the operating point cuts the divider out and its nodes have no ``.ic``. Fix: not made yet. Starting from
   a consistent state would let the sweeps and loop runs start after a few nanoseconds instead of 30 to 40.

Loop run stopped by its CPU projection under load
   Cause: with a load average of 8 to 9 on 8 cores, the loop run at ff at the 2.5 ps step projected 35.5
   CPU minutes from its first 20 ns and stopped at the bench's 30-minute limit, where CI runs had projected
   22 to 25. The CPU time of one ngspice process grows with the machine's load, so the limit can fail the
   bench from load alone. A clean-clone CI run later stopped the same way at tt (31.6 projected). At the
   bench's step almost every accepted point is a maximum step (6425 points in the first 20 ns at 3.125 ps,
   against 6400 steps), and one point cost 12.7 ms of CPU with nine runs on 8 cores against 9.87 ms with
   five (the typical deck's first 20 ns, 8023 points in 78.8 s). Fix: the deck pauses after its first
   20 ns, prints how many points it took and resumes, and the bench projects the run's CPU time from that
   count at the fixed 9.87 ms a point. At tt the first 20 ns took 8024 points and the whole run 169856,
   0.8 % more than the count projects. The limit still stops a run whose steps shrink, and the machine's
   load no longer decides it. The CPU seconds that the first 20 ns took are printed beside the count and
   decide nothing. Alone on the machine the same 8024 points took 58.4 s (7.28 ms a point), but the whole
   run took 1668 s for its 169856 points (9.8 ms a point), because the points after the start cost more.
   The fixed cost therefore projects the whole run alone within 1 % (27.72 against about 27.8 minutes).

Held-ring noise run chosen by the clock
   Cause: the mend above gave the estimate's held-ring ``.noise`` run 180 s under 1 Tohm shunts and then
   ran it again under 1 Gohm, so the machine's load chose the circuit. At ``ff_0p735v_m40c`` the 1 Tohm deck
   does not stop with a message but keeps searching for its operating point (alone it ran 5.6 CPU minutes
   without finishing), so the clock always ended the first try there and cost about 2.6 CPU minutes. A
   retry on ngspice's own message was therefore not possible. Fix: one 1 Gohm shunt for the held ring at
   every corner, and a 600 s time-out that only stops a hung run and fails the bench. The jitter at tt is
   unchanged (3.0409 ps), and two model bench runs at ff printed the same figures.

Model bench ran the ring twice
   Cause: the regulator's ring load came from a separate ring run (operating point, 30 ns start, two holds
   at ``vctrl`` ±15 mV) after the ring table's own stepped run of the same circuit (77 CPU seconds at tt).
   Fix: the table's run meters the ring's current over whole cycles in every hold, and the load comes from
   a parabola through the three table points nearest the target. The load moved by under 0.5 % and every
   printed figure by under 0.05 %.

Start-up run with the longer settle
   Cause: with ``settle`` at 512 cycles the start-up run covers 3.03 µs of the whole top at a 5 ps step,
   1.7 times the run with the 64-cycle settle (about 38 CPU minutes a condition). The four ss conditions ran
   side by side with other runs (load 10 to 20 on 8 cores), each passed 100 CPU minutes without finishing,
   and they were stopped to free the machine for CI. The ff conditions were started beside them and stopped
   too. Fix: the run was made again with its eight conditions and nothing else on the machine at first,
   about 100 CPU minutes a condition (``doc/design.rst``, Start-up run). Its bias wait, where the ring is
   stopped and only slow nodes move, is still the part to make cheaper.

Start-up runs out of memory
   Cause: ngspice keeps every vector of a transient in memory, and the start-up run saved every node of the
   whole top over 3 us at 5 ps, about 4 GB a run. With its eight conditions side by side on a machine of
   24 GB, the kernel stopped the run at ff, -40 °C and 0.665 V at 2.24 us, after 68 CPU minutes. Fix: the
   deck saves only its three probes (about 20 MB a run). The three other ff runs were stopped to let the
   four ss runs finish, and the four ff conditions were run again with the fix.

First CI run of the release stopped by the loop bench's CPU projection
   Cause: the first clean-clone ``.ci/run`` of this release ran while the four start-up runs above shared
   the machine, and the loop bench at tt projected 30.6 CPU minutes from its first 20 ns against its
   30-minute limit, so the bench stopped with an error. The start-up runs were stopped and ``.ci/run`` was
   run again on a clean clone at commit 98abda2 with nothing else on the machine. The loop bench at tt still
   projected 30.7 CPU minutes (ss 26.0, ff 29.6) and stopped, because each loop bench ran its model runs (a
   ring sweep, the pump, delay and regulator runs) beside the loop run while it was timed, on top of the
   other benches. Fix: the loop bench starts its model runs once the loop run has timed its first 20 ns. At
   commit eb8f197 the projections were 28.6, 22.5 and 24.3 CPU minutes, so tt still has only 1.4 minutes to
   spare, and the loop run's own cost is what must come down.

Kicked start of every ring, limit, loop and pump run
   Cause: every transient started from the operating point with ``uic``. That point's printout names the
   OSDI devices' internal drain, source and thermal nodes with a ``#``, which ``.ic`` cannot reach, so
   those nodes started at 0 V. The kick pushed ``vref`` 14 mV high at ss and the limiter's bypassed gate
   line 3 mV low, and both crept back over about 30 ns; every ring sweep, limit run and jitter kick run
   therefore waited 30 ns before its first window, and the loop released its PFD at 40 ns. At ff the
   figures were still off after 30 ns: band 6 ran 3.7 MHz fast (0.12 %) against a settled start. A run
   without ``uic`` failed at ff and -40 °C with a singular matrix in the divider, whose dynamic nodes
   have no DC level and were cut out of the operating point. Fix: runs start without ``uic``, with every
   node of the operating point held by ``.ic`` for the first point and the divider's own nodes held at 0 V
   (``nikel.loop.start_lines``). ``vref`` and the gate line are within 0.1 mV of their settled levels from
   0.5 ns at ss and ff, and a 3 ns start gives band 6 within 40 kHz of a 30 ns start. Ring sweeps now wait
   2 ns, the jitter kick run 3 ns, and the loop releases its PFD at 10 ns and runs 380 ns after it as
   before. The start-up run and the impulse-sensitivity check, which run outside CI, still start with
   ``uic`` and were not run again.

Reference path far outside its matching budget
   Cause: under the specification's mismatch, drawn as the duty bench draws it (seeds 1 to 20) on every device
   of bias, limiter and regulator with ``vctrl`` held at ``vmid`` by a source, ``vref`` at the preset moved 114, 84
   and 123 mV rms at tt, ss and ff. The bias block's error amplifier had 2-fin inputs and 1-fin loads
   (59 and 86 mV at tt) and the limiter's copy servo 8-fin inputs and 6-fin loads (39 and 57 mV), both
   offsets on the 140 mV of ``vpump``, and ``ibias_pump`` moved 28 % rms. Fix, first attempt: every device of
   the bias amplifier and its ``ccomp`` are 96 times larger at the same current density, the copy servo 17
   times, and the beta multiplier 4 times with a quarter of ``rbeta``, so that every nominal level stays
   within 0.1 mV and the survey and trim table stay valid. ``vref`` at the preset now moves 24, 20 and 26
   mV rms, the floor 21, 19 and 22 mV, the ceiling 20, 14 and 25 mV, the limiter's gain 4.1 to 5.1 %
   and ``ibias_pump`` 2.9 to 3.7 %, still two to four times the budget. The largest terms left are the copy
   servo's loads and inputs (15 and 10 mV at tt), the copy diode (9 mV), the bias amplifier's loads and
   inputs (9 and 6 mV), the floor source (7 mV) and the fold and sink mirrors (5 mV each). The bias and
   limiter now take 1.85 mW at tt instead of 1.55.

Bias amplifier loads widened alone
   Cause: 32-fin loads at the old current sat far below the follower's gate voltage, and the amplifier's
   low gain turned that into offset: ``vpump`` fell 17 mV at tt and 47 mV at ss. Longer loads (80 nm)
   raised the gain and removed part of the systematic offset that the nominal transfer carries, moving it
   2.35 mV at ss, and wider inputs alone moved it 5 to 9 mV. Fix: the whole amplifier is scaled with its
   current and ``ccomp``, so its drain voltages and its systematic offset stay as they were.

Limiter mirrors given more fins at the same current
   Cause: four times the fins on the copy diode, the feed and the floor source, or on the sink and fold
   mirrors, moved the nominal transfer 5 to 14 mV, because the mirror ratios depend on current density
   through the drain voltages. With every mirror, pair and input four times wider and 160 nm loads, the
   nominal transfer moved 18 to 31 mV and ``vref`` still moved 15 mV rms at every corner. Fix: none in this
   architecture. The mirrors stay as they were, and the row stays on the pending list: sizing alone cannot
   bring the reference path to 7 mV rms, which needs amplifiers of high gain, a reference voltage above
   ``vpump``'s 140 mV and mirrors that are degenerated or replaced.

Wide bias amplifier slows the gate line's settling
   Cause: the 96-times input pair's turn-on charge kicked ``vfrac`` by 5 mV at enable, and through the 1 MΩ
   divider the gate line stayed 0.1 mV off for 95, 126 and 63 ns at tt, ss and ff instead of 38, 59 and
   24 ns. Fix: the divider's resistors are a quarter of their old values (2.8 µA); the gate line now
   settles in 36, 56 and 23 ns, and the bias block draws 2.8 µA instead of 0.7 µA while disabled.

Pump current far outside its matching budget
   Cause: the up sources mirrored the bias block's 16-fin diode at 0.9 µA a fin, near weak inversion, and
   the down sinks passed through 4-fin replicas and a servo. Under the specification's mismatch on the
   pump's own devices (seeds 1 to 20 at tt) the up current moved 9 to 15 % rms, the down current 50 % and
   their mean 25 to 28 %. On some seeds the down current all but vanished, and the preset buffer, which
   must absorb the difference of the parked currents, then let ``vctrl`` stand up to 0.29 V off ``vmid``
   (105 mV rms). Fix: neither current mirrors ``ibias_pump``. An amplifier holds the top of a
   resistor network at vdd/7 below vdd (up) or vdd/5 above vss (down), each branch a unit resistor with a
   switch scaled to it, and a pass device carries the current, so each current is a resistor ratio times
   vdd, as ``ibias_pump`` is. The amplifiers have 1024-fin pairs and loads. The preset buffer's tail is
   36 µA with a 256-fin lvt pair and a degenerated mirror. Iup moves 1.4 to 1.6 % rms, Idn 1.0 to 1.3 %,
   their mean 0.8 to 1.0 % and the preset buffer 2.8 to 2.9 mV rms at the three corners, from the pump's
   own devices. The nominal currents are 0.3 to 2.4 % off the old ones, because the old ones followed the
   bias amplifier's systematic error. At ff the reference spur rose from -75.8 to -53.0 dBc (limit -35),
   because the regulation amplifiers were unstable (next note).

Single-stage pump current amplifiers stuck
   Cause: at ss and 125 °C neither five-transistor amplifier could drive its pass gate, because an output
   cannot swing past its own tail node. Fix: two-stage amplifiers.

Pump amplifiers latched by leakage
   Cause: with slvt loads and a 256-fin slvt second stage on 0.9 µA, the second stage's leakage at 125 °C
   exceeded its bias current, and the loops latched at 4 µA up and 2 µA down. Fix: rvt loads and second
   stages at 1.8 µA.

Pump trim switches leaking into the regulated node
   Cause: lvt trim switches that are off leak 3.6 nA a fin into the regulated node at ss and 125 °C, which
   raised Iup by up to 5 % and left up and down 6 % apart. Fix: rvt switches, 0.6 nA a fin.

Pump amplifiers at 40 nm
   Cause: at ss and 125 °C the loads sat at 78 mV, the first stage's gain fell near 6, and the 2-fin
   second-stage sink then moved Iup 9 to 10 % rms. Fix: 160 nm pairs and 120 nm loads, and a separate
   low-density reference diode for the sinks; the sink's share is now 0.34 %.

Preset buffer offset at ss
   Cause: with slvt mirror devices the mirror's diode sat at 44 mV, which left a 7 mV nominal offset at ss,
   and a 200 nm pair only brought it to 5.4 mV. Fix: an lvt pair with an rvt mirror, 2.6 mV at ss.

Smaller pump pass devices for the ff spur
   Cause: cutting the pass devices to 64 and 32 fins made the ff spur worse (-51.6 dBc), so the capacitance
   of the pass devices is not its cause. Fix: the pass devices stay at 256 and 128 fins; the spur came from
   the unstable regulation amplifiers (next note), and with them compensated it is back near -75 dBc.

Pump set by resistor ratios does not lock
   Cause: with the pump whose currents are set by resistor ratios (Pump current far outside its matching
   budget), the clean-clone CI run at commit 9b99a99 locked at no corner. Over the loop bench's last 20
   reference cycles the ref-to-fb offset still moved by 155, 49 and 196 ps at tt, ss and ff, and at ff the
   reference spur rose to -53.0 dBc. The pump alone, with ``vctrl`` held and the PFD driven from sources,
   oscillated with no loop around it: after about 25 ns its regulated node swung from 0.52 to 0.69 V (set
   point 0.60 V) in a relaxation of about 50 ns, and the charge into ``vctrl`` per cycle swung by 4 fC
   either way. Each regulation amplifier's loop, broken at its input with an L and C, had -26 to -50° of
   phase margin at the three corners, because the second stage's gm (1.8 µA, about 50 µS) is about half
   the input pair's, so the Miller zero gm2/Cc lay near 16 MHz, under the 30 MHz crossing. Fix: each
   amplifier's 0.5 pF Miller capacitor is now 2 pF in series with 18 kΩ, near 1/gm2, which removes the
   zero. The loops cross at 2 to 11 MHz at tt and ss with 84 to 146° of margin and at least 9.3 dB of gain
   margin, at trims 0, 19 and 63 and ``vctrl`` 0.2 to 0.5 V, and the loop bench locks at every corner. At ff
   and -40 °C the gain margin measured only 8.4 to 8.6 dB (design review finding 55), under the 9 dB that
   the comment in the pump netlist claims for every corner.

Pump compensation resistor too large or absent
   Cause: 25 to 60 kΩ with 0.5 to 1 pF put the zero too low, so the gain stayed flat at gm1·(Rz - 1/gm2),
   up to 11 dB, and the loop crossed at 200 to 500 MHz with as little as 6° of margin. 2 pF with no
   resistor moved the zero and the crossing together, since their ratio is gm1/gm2, and left -50°. Fix:
   18 kΩ, near 1/gm2, with 2 pF.
Loop bench stopped on a cycle slip
   Cause: the ref-to-fb measure paired every ``ref`` edge with an ``fb`` edge and stopped when none lay
   within half a reference period, so a loop that slipped a cycle while acquiring from a large phase error
   could not be judged. Fix: ``measure.slip_offsets`` pairs each ``ref`` edge with its nearest ``fb`` edge,
   counts each slip (a skipped or a gained cycle) with its time, and the loop bench prints ``slips``. A slip
   in the last 20 reference cycles fails the lock rule (``tests/test_measure.py``, the ``test_slip_`` and
   ``test_lock_`` cases).

Model bench stopped on a slow ring
   Cause: the model's ring table counted edges in a fixed 2 ns window at each point (5 ns at the low points
   of bands 0 to 3), so a ring below about 1.5 GHz left fewer than three edges at ss, -40 °C, 0.665 V with
   the passives at 1.2. Fix: each window lasts six periods of the frequency that the ring survey gives for
   that point, and a window with fewer than five edges is run again over six periods of the frequency it
   measured. At that crossing band 0 measured 0.840 to 1.406 GHz with five or six edges a window (``signoff
   sim`` of the model bench with ``--at temp=-40 --at cscale=1.2 --at rscale=1.2`` at ss).

Pump amplifiers ring on mismatch dies
   Cause: each of the pump's two-stage regulation amplifiers cancelled its Miller zero with a fixed 18 kΩ,
   which holds only while the second stage's gm stays near 1/18 kΩ, and took its tail and second-stage
   currents (7.2 and 1.8 µA) from 2-fin and 8-fin mirrors that the kit's mismatch moves by about half. At
   ff, -40 °C on the ``match`` bench's seeds 1 to 20 (bias and pump seeded, trim 6, ``vctrl`` 0.35 V), five
   dies had an up or down loop with negative phase margin (seed 4 at -29° near 2 GHz), and the nominal die's
   up loop crossed at 322 MHz, where the gain stayed near 0 dB above the over-compensated zero. The
   transistor loop on seed 4 (``make die-loop``, record ``doc/die_loop_ff_0p735v_m40c_seed4_at_6b0d9af.txt``)
   did not lock: the ref-to-fb offset moved 7.6 ps over the last 20 cycles and the pump's charge into
   ``vctrl`` ranged from -0.54 to +0.70 fC a reference cycle, against 0.012 to 0.021 fC on the nominal die.
   Fix: each amplifier's tail and second stage are fixed ratios of one 32-fin reference at the bias
   diode's density, the second stage runs at four times the tail (gm2 about eight times gm1), and the
   zero resistor is 1 kΩ. With gm2 moved from 0.4 to 2.5 times nominal the loops keep at least 77° and 15 dB
   at every corner, and on seed 4 (whose draws past the pump's new devices fall on other devices) the loop
   locks with 0.46 ps of drift and 0.0003 to 0.037 fC a cycle
   (``doc/die_loop_ff_0p735v_m40c_seed4.txt``).

Strobe DLL operating point on self-biased stages
   Cause: the output buffer's AC-coupled restorer sits at its own trip point at DC, so its DLL tap, cell 0
   and the whole line solved at the trip points of a dozen high-gain stages, and the operating point failed
   (singular at the cap devices' internal nodes, then gmin and source stepping failed). Fix: the lock bench
   holds the buffer's input low and every tap at ``vref`` while it solves a start point with 10 GΩ on every
   node, then starts the lock run from every node of that point with 1 TΩ. With 1 TΩ alone the ff operating
   point did not solve.

Unloaded taps of the reused output buffer
   Cause: the first cut drove ``clk_dq`` and ``dqs`` through two copies of the PLL's output buffer, whose
   divider and DLL taps were left with only their wire. The taps switched so fast that the time step
   collapsed (timestep too small within 4 ns at tt). Fix: an output driver of its own (``ip/dll_driver.sp``),
   the tap restorer's input stage and 20-fin inverter with the buffer's 100-fin final stage, with no taps.

Line supply dip spread the cells' delays
   Cause: the line supply was first the ring regulator's circuit with its 0.6 pF output. Each inverter of
   the line draws about 18 fC an edge, so ``vdl`` dipped by tens of mV at some cells' rising edges and at
   others' falling ones. The cells' rising and falling delays spread by 5.4 to 5.7 % at tt (lock bench),
   and no change of the cells' pmos width (60, 66 or 72 fins), of a plate keeper or of the select lines'
   load moved it. Fix: 5 pF on ``vdl`` brought the spread to 1.8 % (2.1 % in the bench at tt).

Line supply margin with 5 pF
   Cause: the 5 pF put the supply's output pole near 35 MHz at light load, under the loop's crossing, and its
   phase margin fell to 18 to 41° (0.3 and 1.5 mA, tt, ss and ff). Fix: the gate holds the dominant pole
   with 2 pF, and 1 kΩ puts the zero near 80 MHz; the margin is 76 to 105° and the gain margin 35 to 52 dB.

Line settled long by the detector's sampling lag
   Cause: the flip-flop samples a few ps after its clock's edge, so the line locked 5.9 ps longer than one
   period at tt (its rising delays summed to 318.4 ps at 3.2 GHz), which is 0.47 % of the period at ``dqs``.
   Fix: 32 more fins on the detector's data input delay the data by about that lag.

Replica cell stretched the clock's high phase
   Cause: cell 0 switches near ``vdl``/2, a third of the tap's full swing, so ``t0`` was high 56.7 % of the
   period at ``vdl``/2 and the outputs' duty was 47.4 % at tt. Fix: the output buffer's DLL tap has a 6-fin
   pull-up and a 16-fin pull-down; the outputs' duty is 48.7 to 49.1 % at tt.

DLL hold level recovered slowly
   Cause: the pump's middle level first came from 100 and 200 kΩ, so after a disable the loop capacitor
   shared into it and the level took about 200 ns to return. Fix: 10 and 20 kΩ (23 µA), about 20 ns.

Transient stops at ff and -40 C in the DLL lock run
   Cause: at ``ff_0p735v_m40c`` the trapezoidal lock run stopped with timestep too small at 2 and 5 ps, at a
   different edge with every small change (3 fF on the detector's nodes, plate keepers, looser tolerances,
   10 GΩ shunts). Removing the detector let it run. A static master-slave flip-flop in its place stopped
   at every corner, even at order 1, and was not kept. Order 1 (backward Euler) at 5 ps stopped too, and
   a 1 ps step or order 1 at 2 ps ran through. Fix: a lock run stopped by timestep too small is repeated
   once at order 1 and 2 ps. At ff every lock run takes the repeat, which costs about 4 CPU minutes a
   run.

Strobe DLL start point on mismatch dies
   Cause: with threshold mismatch drawn on the strobe, Newton found no start point from the lock bench's holds
   alone on three seeds at tt, and gmin and source stepping failed. The restorers' self-biased inputs each sit
   at the trip point of three high-gain stages, and holding them low still left 3 of the 63 dies without a
   start point. Fix: ``make dll-match`` holds every restorer with its input low and solves each die's start
   point from the nominal die's point as a nodeset. All 63 dies at tt, ss and ff then solved.

Mismatch on repeated instances
   Cause: the duty bench's ``with_mismatch`` draws on a subcircuit's definition, so on the strobe the six cells,
   ten restorers and two drivers would have had identical offsets, hiding the cell-to-cell mismatch that sets
   the quarter-cycle error. It refuses instance lines, so it failed loudly rather than silently. Fix: the
   strobe is flattened before drawing, so each of its 340 devices gets its own draw. On the nominal die the
   flattened and original netlists gave identical waveforms (10 ns at tt, a one-off check).

Quarter-cycle error set by the restorers' input pairs
   Cause: every restorer copied the output buffer's self-biased input stage with 5 fins a side (13.4 mV of
   threshold sigma a device). Under 20 mismatch seeds (``make dll-match`` at commit 62c9642) the
   quarter-cycle error reached +4.23 % on seed 3 at ss against 4 %. With that seed's draws kept on the two
   output drivers alone it was +3.75 %, against +0.82 % on the nominal die and at most +1.07 % with the
   draws on any other group. A 10 mV shift on the input pair's nmos moves the driver's falling output edge
   by about 1 ps, and on its pmos the rising one. Fix: 20 fins a side on every restorer's input pair,
   which halves their sigma, and 4 fins less on the cell's tap capacitor for the larger input charge. At
   commit 6cddff4 the worst seed gave +2.02, +2.37 and +1.87 % (tt, ss, ff).

Whole-IP operating point with the larger restorers
   Cause: with the 20-fin restorer inputs, ``make ip-tt`` found no operating point under 10 GΩ. Newton,
   gmin stepping and source stepping failed, and ngspice's transient start then ran past the 10-minute
   guard. Fix: the whole-IP run solves its operating point under 1 GΩ, where it converges in about 8 s.

Start-up from vdd's ramp at a coarse step
   Cause: the first ramped start ran vdd's ramp and the hold in reset in one transient at a 2 ns step.
   ngspice stopped with timestep too small 185 to 188 ns into the 200 ns ramp, as the output buffer's
   outputs rose with vdd. A 50 ps step stopped there too, and so did gear integration, a 10 GΩ shunt and a
   start without ``uic``. Fix: ``make startup-ramp`` runs the ramp and 200 ns after it at 10 ps, then the
   rest of the hold at 2 ns from the last point of that run, with every node held by ``.ic`` for its
   first point.
