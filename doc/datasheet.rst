nikel-ring datasheet
====================

nikel-ring is the clock IP of an accelerator's DRAM interface. It is a charge-pump PLL that multiplies a
400 MHz reference by N = 5 to 8 and drives the interface's write clock into a 50 fF clock tree. Its
three-stage ring runs from its own regulator, and a frequency limiter keeps the ring between a floor and a
ceiling that the divider can always count. The design is pre-layout, on the ASAP7 predictive FinFET models.

Features:

- Output at 2.0, 2.4, 2.8 or 3.2 GHz from a 400 MHz reference (N = 5, 6, 7 or 8).
- Supply-regulated three-stage ring with eight bands, about 10 % apart.
- Frequency limiter between the charge pump and the regulator's reference, after C.-C. Wang, Y.-T. Chien
  and Y.-P. Chen, "A Practical Load-optimized VCO Design for Low-jitter 5V 500 MHz Digital Phase-locked
  Loop", Section 2.1. A resistor ratio on vdd sets the ceiling and a device width sets the floor.
- Band search for every ratio at start-up, and a pump-current trim taken from a table by band and ratio.
- Lock and loss-of-lock detection.
- Ratio change by a register write, which relocks the loop with the stored band and trim of the new ratio.
- APB register block on the reference clock.

Block diagram
-------------

The analog part is the subcircuit ``nikel_ring`` (``ip/nikel_ring.sp``) and, on its clock, the strobe DLL
``nikel_strobe`` (``ip/nikel_strobe.sp``), which makes ``clk_dq`` and ``dqs`` a quarter period apart. The
control logic ``nikel_ctrl`` (``rtl/``) runs on the reference and drives the enables, resets, band, trim and
divide ratio, and the DLL's enable.

::

    ref ──►┌─────┐ up,upb ┌───────────┐ vctrl ┌─────────┐ vref ┌───────────┐ vreg ┌───────────┐ ring ┌────────┐ clk_out
           │ PFD │───────►│ pump with │──┬───►│ limiter │─────►│ regulator │─────►│ ring      │─────►│ output │──► 50 fF
    fb ───►│     │ dn,dnb │ buffer    │  │    └─────────┘      └───────────┘      │ band[2:0] │      │ buffer │
     ▲     └─────┘        └───────────┘  ┴ R + C1 ∥ C2                           └───────────┘      └───┬────┘
     │                                  loop filter                                                    │ clk_div
     └───────────────────────── TSPC divider ÷(5 + div[1:0]) ◄─────────────────────────────────────────┘
    The bias block feeds the pump, limiter and regulator, and makes vmid.

Pins
----

Analog top ``nikel_ring``. Every input is a full-swing level between vss and vdd.

.. list-table::
   :header-rows: 1
   :widths: 20 8 22 50

   * - Port
     - Direction
     - Domain
     - Description
   * - ``ref``
     - in
     - 400 MHz reference
     - Reference into the PFD. It must be the same clock as ``ref_clk`` of ``nikel_ctrl``.
   * - ``bias_en``
     - in
     - ``ref_clk`` (static)
     - Bias enable, high to run
   * - ``settle``
     - in
     - ``ref_clk`` (static)
     - High closes the bypass switches across the resistors of the limiter's bias filters (on its
       current-source gate line and on its ``vmid`` input), so the filters charge fast at start-up. Low puts
       the filters in.
   * - ``reg_en``
     - in
     - ``ref_clk`` (static)
     - Regulator enable, high to run. Low pulls ``vreg`` down.
   * - ``preset``
     - in
     - ``ref_clk`` (static)
     - High drives ``vctrl`` to ``vmid`` through the pump's buffer and parks the pump switches
   * - ``pfd_reset``
     - in
     - ``ref_clk`` (static)
     - High holds both PFD flip-flops cleared
   * - ``div_reset``
     - in
     - ``ref_clk`` (static)
     - High holds the divider
   * - ``band2``, ``band1``, ``band0``
     - in
     - ``ref_clk`` (static)
     - Ring band, binary, decoded to a thermometer inside the ring. Band 7 is the fastest.
   * - ``trim5`` to ``trim0``
     - in
     - ``ref_clk`` (static)
     - Pump current, Icp = (16 + trim) · 0.9 µA
   * - ``div1``, ``div0``
     - in
     - ``ref_clk`` (static)
     - Divide ratio, N = 5 + ``div``. The divider takes a new value at its next terminal count.
   * - ``clk_out``
     - out
     - 2.0 to 3.2 GHz, vdd swing
     - Output clock into the clock tree (50 fF)
   * - ``fb``
     - out
     - 400 MHz in lock, vdd swing
     - Divider output, the feedback clock of the PFD. It drives ``fb`` of ``nikel_ctrl``, and every bench
       loads it with 1 fF for that input.
   * - ``clk_dll``
     - out
     - 2.0 to 3.2 GHz, vdd swing
     - The output buffer's tap for the strobe DLL. It drives ``clk_dll`` of ``nikel_strobe`` (about 7 fF).
   * - ``vref``
     - out
     - analog, 0.40 to 0.54 V
     - The limiter's output, the reference of the ring regulator. It drives ``vref`` of ``nikel_strobe``
       (a gate); connect nothing else.
   * - ``ibias_amp``
     - out
     - analog, about 0.35 V
     - The bias block's gate line of the amplifier tails. It drives ``ibias_amp`` of ``nikel_strobe`` (gates);
       connect nothing else.
   * - ``vdd``
     - supply
     - 0.7 V ±5 %
     - Supply of every block
   * - ``vss``
     - supply
     - ground
     - Ground of every block

Strobe DLL ``nikel_strobe`` (``ip/nikel_strobe.sp``).

.. list-table::
   :header-rows: 1
   :widths: 20 8 22 50

   * - Port
     - Direction
     - Domain
     - Description
   * - ``clk_dll``
     - in
     - 2.0 to 3.2 GHz, vdd swing
     - From ``clk_dll`` of ``nikel_ring``
   * - ``vref``, ``ibias_amp``
     - in
     - analog
     - From the ports of the same names of ``nikel_ring``
   * - ``reg_en``
     - in
     - ``ref_clk`` (static)
     - The regulator enable of ``nikel_ctrl``, which also enables the line supply
   * - ``dll_en``
     - in
     - ``ref_clk`` (static)
     - From ``nikel_ctrl``. High lets the pump run; low holds the control voltage at the middle of its range.
   * - ``band2``, ``band1``, ``band0``
     - in
     - ``ref_clk`` (static)
     - The ring's band, shared with ``nikel_ring``
   * - ``clk_dq``
     - out
     - vdd swing
     - Clock for the data, into 50 fF
   * - ``dqs``
     - out
     - vdd swing
     - Strobe, a quarter period after ``clk_dq``, into 50 fF
   * - ``dll_early``
     - out
     - asynchronous
     - The phase detector's output, 1 while the line is short of one period. It drives ``dll_early`` of
       ``nikel_ctrl`` (1 fF).
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V ±5 %, ground
     - Supply and ground

Control logic ``nikel_ctrl``. Every port is synchronous to ``ref_clk`` except ``rst_n``, ``fb`` and
``dll_early``.

.. list-table::
   :header-rows: 1
   :widths: 28 8 64

   * - Port
     - Direction
     - Description
   * - ``ref_clk``
     - in
     - 400 MHz reference. The name avoids the SystemVerilog keyword ``ref``.
   * - ``rst_n``
     - in
     - Reset, active low. It is asserted asynchronously and released through a two-stage synchroniser.
   * - ``fb``
     - in
     - Divider output, asynchronous to ``ref_clk``. It clocks an 8-bit Gray counter.
   * - ``psel``, ``penable``, ``pwrite``
     - in
     - APB control
   * - ``paddr[7:0]``, ``pwdata[31:0]``
     - in
     - APB address and write data
   * - ``prdata[31:0]``
     - out
     - APB read data. It reads 0 while ``psel`` is low.
   * - ``pready``, ``pslverr``
     - out
     - APB response. ``pready`` is always high, so every access completes without wait states.
   * - ``bias_en``, ``reg_en``
     - out
     - Bias and regulator enables
   * - ``settle``
     - out
     - Bypass of the limiter's bias filters, high for the first 512 cycles (1.28 µs) of the bias wait after
       every reset and low from then on
   * - ``preset``
     - out
     - Pins ``vctrl`` to ``vmid`` and parks the pump
   * - ``pfd_reset``
     - out
     - Holds the PFD cleared
   * - ``div_reset``
     - out
     - Holds the divider, apart from ``pfd_reset``
   * - ``band[2:0]``, ``trim[5:0]``, ``div[1:0]``
     - out
     - Ring band, pump trim and divide ratio
   * - ``lock``
     - out
     - Lock
   * - ``cal_fail[3:0]``
     - out
     - Calibration failure of each ratio, bit 0 for N = 5
   * - ``dll_en``
     - out
     - Strobe DLL enable, to the DLL. High lets its pump run, low holds its control voltage at mid range.
   * - ``dll_early``
     - in
     - Strobe DLL phase detector output, asynchronous to ``ref_clk``. It passes a two-stage synchroniser.
   * - ``dll_lock``
     - out
     - Strobe DLL lock

Connect each output of ``nikel_ctrl`` to the port of ``nikel_ring`` with the same name (``band[2]`` to
``band2`` and so on), and ``fb`` of ``nikel_ring`` to ``fb`` of ``nikel_ctrl``. Keep the ``fb`` wire short,
because its load slows the divider's output (see the doubled wire loads in ``doc/wire_loads.rst``).

Registers
---------

Every register is 32 bits wide, and reserved bits read 0. A write takes effect in the access phase
(``psel`` and ``penable`` high).

.. list-table::
   :header-rows: 1
   :widths: 8 11 22 9 10 40

   * - Offset
     - Register
     - Bits
     - Access
     - Reset
     - Function
   * - 0x00
     - ``CONTROL``
     - [1:0] ``RATIO``
     - RW
     - 3
     - Divide ratio, N = 5 + ``RATIO``. A new value starts a relock.
   * -
     -
     - [4] ``DLL_ENABLE``
     - RW
     - 1
     - Permits the strobe DLL. Every write to ``CONTROL`` writes this bit, so keep it at 1 in a ratio write
       unless you mean to stop the DLL.
   * -
     -
     - [8] ``CALIBRATE``
     - W
     - 0
     - Writing 1 parks the loop, searches the bands of all four ratios again and relocks. Reads 0.
   * - 0x04
     - ``STATUS``
     - [0] ``LOCK``
     - R
     - 0
     - Lock
   * -
     -
     - [1] ``LOST``
     - R, W1C
     - 0
     - Set when lock is lost. Write 1 to clear.
   * -
     -
     - [2] ``DLL_LOCK``
     - R
     - 0
     - Strobe DLL lock, as ``dll_lock``
   * -
     -
     - [7:4] ``CAL_FAIL``
     - R
     - 0
     - Calibration failure, bit 4 for N = 5
   * -
     -
     - [11:8] ``STATE``
     - R
     - 0
     - Sequencer state (table below)
   * -
     -
     - [13:12] ``DIV``
     - R
     - 0
     - Ratio applied to the divider
   * - 0x08
     - ``BAND``
     - [2:0], [6:4], [10:8], [14:12]
     - R
     - 0
     - Band found for N = 5, 6, 7 and 8
   * - 0x0C
     - ``TRIM``
     - [5:0], [13:8], [21:16], [29:24]
     - R
     - band 0 entries
     - Trim of the stored band for N = 5, 6, 7 and 8, from the trim table (0x13091209 at reset with the
       table of today)
   * - 0x10
     - ``COUNT``
     - [7:0] ``LAST``
     - R
     - 0
     - Last ``fb`` count of the sequencer
   * -
     -
     - [15:8] ``DIFFERENCE``
     - R
     - 0
     - Reference minus ``fb`` count of the lock detector. It runs from the first clock after reset.

A read of any other address returns 0 with ``pslverr``. A write to ``BAND``, ``TRIM``, ``COUNT`` or any other
address is ignored with ``pslverr``. A write to ``CONTROL`` always writes ``RATIO``, so set ``RATIO`` to the
wanted ratio when you write ``CALIBRATE``. A ``CALIBRATE`` written during the bias wait is ignored.

.. list-table::
   :header-rows: 1
   :widths: 10 40

   * - ``STATE``
     - Sequencer step
   * - 0
     - Bias wait, with ``settle`` high for its first 512 cycles
   * - 1
     - Preset wait before the searches
   * - 2
     - Settling after a band or ratio change
   * - 3
     - Count window
   * - 4, 5
     - Band decision
   * - 6
     - Load of the selected ratio
   * - 7
     - Loop released
   * - 8
     - Parked after a calibration failure
   * - 9
     - Preset wait after a ratio write

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 40

   * - Quantity
     - Range
   * - Supply vdd
     - 0.665 to 0.735 V (0.7 V ±5 %)
   * - Temperature
     - -40 to 125 °C
   * - Reference
     - 400 MHz
   * - Output load at ``clk_out``
     - 50 fF

Every figure is judged at three corners. Ideal resistors and capacitors are scaled by ``rscale`` and
``cscale``, and every local net carries a wire capacitor of ``cwire``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - ``rscale``
     - ``cscale``
     - ``cwire``
   * - tt_0p70v_25c
     - tt
     - 0.70 V
     - 25 °C
     - 1.0
     - 1.0
     - 0.15 fF
   * - ss_0p665v_125c
     - ss
     - 0.665 V
     - 125 °C
     - 1.2
     - 1.2
     - 0.15 fF
   * - ff_0p735v_m40c
     - ff
     - 0.735 V
     - -40 °C
     - 0.8
     - 0.8
     - 0.15 fF

The limiter rows also run at every corner under -40 and 125 °C, 0.665 and 0.735 V and ``rscale`` 0.8 and 1.2.

Start-up
--------

The control logic runs every step on ``ref_clk``, so one cycle is 2.5 ns.

#. Hold ``rst_n`` low for at least 40 µs after vdd is within its range, and until the reference runs, so that
   the limiter's ``vmid`` filter charges from the bias divider. With a shorter hold the band searches run on a
   low ``vref``, and at ss, -40 °C and 0.665 V they fail, ``CAL_FAIL`` is set and the loop parks without lock.
   The 40 µs is from ``make startup-ramp`` (schematic; see Start-up and the limiter's filters). In reset,
   ``bias_en``, ``settle`` and ``reg_en`` are low, ``preset``, ``pfd_reset`` and ``div_reset`` are high, and
   ``band``, ``trim``, ``div`` and ``lock`` are 0.
#. Release ``rst_n``. The internal reset follows on the second rising edge of ``ref_clk``.
#. Bias wait (``STATE`` 0). ``bias_en`` and ``settle`` rise on the first cycle, so the limiter's bias filters
   charge through their bypass switches and the pump's preset buffer charges the loop filter from 0 V to
   ``vmid``. After 512 cycles (1.28 µs) ``settle`` falls and puts the filters in. After 528 cycles (1.32 µs)
   ``reg_en`` rises and ``div_reset`` falls, with ``div`` at N = 5 and band 4. ``settle`` is low for 16
   cycles before ``reg_en`` rises.
#. Preset wait (``STATE`` 1). ``vctrl`` is held at ``vmid`` for 40 cycles (100 ns).
#. Band search of every ratio, N = 5 first. Each search is a binary search over the three band bits, MSB
   first. A trial band is counted over a window of 32 cycles (80 ns) after 16 cycles (40 ns) of settling,
   and it is kept when ``fb`` gives at most 32 rising edges. The search then keeps whichever of the kept
   band and its faster neighbour counted nearer 32, the slower one on a tie. Band 0 is counted only when
   every trial counted fast. A pick within ±3 counts is accepted. ``cal_fail`` is set for a ratio only when
   its search ends on band 7 more than 3 counts short or on band 0 more than 3 counts long. The four
   searches take about 1.44 µs.
#. Load (``STATE`` 6). The band and trim of ``CONTROL.RATIO`` are applied with ``div``. After 16 cycles
   (40 ns) ``preset`` and ``pfd_reset`` fall. A ratio with ``cal_fail`` stays parked instead (``STATE`` 8)
   and never shows lock. Write another ratio or ``CALIBRATE`` to leave it.
#. Loop released (``STATE`` 7). Lock is declared when the difference of the reference and ``fb`` counts has
   stayed within a spread of 1 over four consecutive windows of 32 cycles, so no sooner than 320 ns after
   release.

In the model, from a reset held for the time in Start-up, reset to lock took 3.23 µs at tt_0p70v_25c and
3.35 µs at ss_0p665v_125c and ff_0p735v_m40c, worst N (row ``lock_cold``, limit 5 µs). These figures are from
the clean-clone sign-off run that the project README gives under Results.

After lock, ``lock`` falls on the first cycle where the count difference has moved 2 from its value at lock,
and ``STATUS.LOST`` is set. The loop stays released, and lock returns after four good windows. The logic
does not search again on a loss, so write ``CALIBRATE`` if the loss persists.

``settle`` stays low after the bias wait. A ratio change, ``CALIBRATE`` or a loss of lock does not raise it,
so the filters stay in and only a reset bypasses them again.

Speed-grade change
------------------

#. Write the new ratio to ``CONTROL.RATIO``. A write of the ratio already selected does nothing.
#. On the same clock edge ``lock`` falls, ``preset`` and ``pfd_reset`` rise, and the stored band and trim of
   the new ratio are loaded with ``div`` (``STATE`` 9). The divider takes ``div`` at its next terminal
   count.
#. After 40 cycles (100 ns) one count of 32 cycles checks the stored band.
#. If the count is within ±3 of 32, ``preset`` and ``pfd_reset`` fall at once. Otherwise that ratio's band
   is searched again as at start-up, and the loop is released 16 cycles after the new band is loaded.
#. Lock returns after four good windows, as at start-up. Poll ``STATUS.LOCK`` and check ``STATUS.CAL_FAIL``.

A ratio written during the start-up searches, or during a search started by ``CALIBRATE``, is taken when
they end. In the model, a ratio change relocked in 0.52 µs at every corner, worst of the 12 changes (row
``relock``, limit 2 µs, same run as above). With a new search, the logic bench (RTL around a behavioural
analog model, ring table of the survey at tt) relocked in 0.92 µs.

The change from N = 7 to N = 8 was also run on transistors at tt_0p70v_25c (``make speed-grade``, schematic
from the release, model before it). It started from the model's state at the release: band 6, trim 7 and
vctrl near 0.351 V. The transistor loop met the lock detector's rule at the end of its fourth window, 0.515 µs
after the write, as the model did, and held lock to the end of the run 200 ns later with the output period
within 0.0006 % of 312.5 ps. The first 195 ns are the logic's preset wait and band check, taken from the
model. ``STATUS.LOCK`` rises no sooner than four windows (320 ns) after the release.

.. figure:: speed_grade_tt.png

   Control voltage, output frequency and lock against time after the write of N = 8, from ``make
   speed-grade`` at tt_0p70v_25c. The solid lines are the schematic from the release, and the dashed lines
   are the model from the write.

Strobe DLL enable
-----------------

``dll_en`` is high while ``lock`` is high and ``CONTROL.DLL_ENABLE`` is 1, and it rises one cycle after
the later of the two. It falls on the same edge as
``lock`` at a ratio write or ``CALIBRATE``, and one cycle after a loss of lock or a write of 0 to
``DLL_ENABLE``, so the DLL restarts from mid range after every relock. ``dll_lock`` counts windows of 16
cycles (40 ns) from the rise of ``dll_en``. It is set when the synchronised ``dll_early`` has taken both
values in each of four consecutive windows, so no sooner than 160 ns after ``dll_en`` rises. It falls at the
end of a window that sees one value, and with ``dll_en``. ``dll_lock`` tells you that the phase detector is
dithering about one period, not that the quarter-cycle error is within its limit.

After ``dll_en`` rises the transistor DLL settles within 15 ns at every corner (rows ``dll_lock_time``), well
inside the 160 ns that ``dll_lock`` takes. The strobe block draws 1.0 to 1.5 mW from vdd at 2.0 and 3.2 GHz
(``dll`` bench, schematic), and its rows are in the table below with the PLL's.

Electrical characteristics
--------------------------

The table below is generated by ``make datasheet`` from the sign-off run of the clean-clone CI run at commit
733bc0a, the run of the README's results.

.. include:: datasheet_table.rst

The ring, limiter, pump, duty and loop rows are schematic figures. Their benches simulate the transistor
netlists of ``ip/`` with the corner's models, wire loads and passive spread. The bandwidth, phase margin and
lock-time rows come from the behavioural model of the loop, whose parameters the model bench measures on the
schematic at the same corner in the same run, and the jitter is an estimate from ``.noise`` and simulated
sensitivities, not a noise simulation. ``model_agreement`` compares the model's phase-step response with the
schematic's. The logic rows come from RTL simulation in Icarus around a behavioural model of the analog
part. The two divider headroom rows stop at the ends of their search (200 % and 25 %), so those figures are
lower bounds. Every figure is pre-layout, and the figures will fall after layout, because the extracted ring
will run slower than the schematic. With every wire load doubled, ``bandwidth_low`` at ss_0p665v_125c
already falls from 10.08 to 9.96 MHz, under its limit (see "Margins with doubled wire loads").

Tuning curves
-------------

.. figure:: tuning.png

   Ring frequency against ``vctrl`` for every band at the three corners, made by ``make tuning``
   (schematic).

Lock transient
--------------

.. figure:: lock_tt.png

   Control voltage and output frequency of the closed loop on transistors at N = 8, from the loop bench run
   in the clean-clone CI run at commit ff46d6c at tt_0p70v_25c, the run of the electrical table
   (schematic).

Phase noise by source
---------------------

.. figure:: phase_noise_tt.png

   Phase noise by source at tt_0p70v_25c, band 6, N = 8, made by ``make phase-noise``. It is a model
   estimate from the schematic's ``.noise`` spectra and simulated sensitivities, not a noise simulation of
   the loop. Its total of 3.17 ps belongs to that run, whose control voltage and gain come from its own
   ring runs. The ``jitter`` row above comes from the model bench.

The limiter's own devices lead this estimate, followed by the regulator, the loop filter's resistor and the
pump. The bias block's pump-current servo, which led the first release's estimate at 32 ps, now reaches
``vref`` only through the limiter's filtered copy of the pump current.

Control logic implementation
----------------------------

``nikel_ctrl`` was placed and routed with the stock OpenROAD flow scripts for asap7 (``make flow``,
``flow/``). Synthesis runs at the slow corner, and the flow repairs setup and hold at the slow and fast
Liberty corners with 5 % derates and a 30 ps hold margin. ``ref_clk`` is constrained at 400 MHz and ``fb`` at
1.163 GHz, five periods of the highest ceiling that the limiter lets the ring reach, so the Gray counter is
timed as fast as the ring can ever clock it at N = 5. The routed block has 1396 cells and 186 µm² of cell
area on a 23.9 µm square. Its timing at both corners and its routing violations are the ``flow`` rows of the
electrical table.

.. figure:: flow_nikel_ctrl.png

   ``nikel_ctrl`` after detailed routing, from ``make flow`` (layout of the logic only).

Integration notes
-----------------

Reference
~~~~~~~~~

Feed ``ref`` of ``nikel_ring`` and ``ref_clk`` of ``nikel_ctrl`` from the same 400 MHz clock. Every bench
that drives ``ref`` (model, loop and pump) uses a full-swing pulse with 25 ps edges and 50 % duty through
200 Ω, with an exact period and no jitter. The lock and relock times and the reference spur assume such a
reference, and the jitter estimate adds a flat reference floor of -150 dBc/Hz. The lock detector samples
the ``fb`` count on the falling edge of ``ref_clk``, half a period from the aligned edges. A reference duty
far from 50 % moves that sample toward the ``fb`` edges, and the window counts can then be off by one.

Supply and decoupling
~~~~~~~~~~~~~~~~~~~~~

The IP has one supply, vdd, and the ring runs from the regulated ``vreg`` inside. At 3.2 GHz the ring draws
about 1.4 to 1.9 mA from ``vreg`` (1.37 mA at ss_0p665v_125c in the model bench's regulator run, and about
1.9 mA in the ring's sizing). The regulator's pass device dropped 49 to 84 mV at 3 mA and 0.665 V in the
runs of ``make crossings`` (schematic), which is over its 80 mV budget at ss and 125 °C. At the limiter's
ceiling the limiter bench puts ``vreg`` 127 to 156 mV under vdd (schematic). The regulator contains its
own decoupling (0.6 pF on ``vreg``, and 0.25 pF in series with 350 Ω from the pass gate to vdd as
compensation), and ``vreg`` needs nothing outside. The IP contains no decoupling on vdd, and the benches
drive vdd from an ideal source. The ring moves 0.43 to 1.09 % for 1 % of supply (row ``supply_pushing``, a
stretch row that is not met), so ripple on vdd reaches the output nearly in full. Place decoupling on vdd
close to the IP and keep its IR drop inside the ±5 % window.

Clock-tree load
~~~~~~~~~~~~~~~

Every bench loads ``clk_out`` with 50 fF, and the power row includes it. The output buffer drives the tree
from vdd through a tapered driver, and the divider takes its clock from a separate tap (``clk_div``) off
the first driver stage, so the tree does not load the divider's clock. A heavier tree slows the output edges
and moves the duty and power rows, which then need a new run.

Start-up and the limiter's filters
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The limiter feeds its current sources from a 150 kΩ, 20 pF low-pass and its input pair from a 400 kΩ, 10 pF
low-pass on ``vmid``. The ``vmid`` filter charges from the bias block's divider while ``rst_n`` is low, with a
time constant of about 6.6 µs at R and C 20 % high. ``settle`` bypasses both for the first 512 cycles of the
bias wait. Drive it from ``nikel_ctrl`` only. A ``settle`` that stays low at start-up leaves the gate line to
charge through 150 kΩ over tens of microseconds, and one raised after start-up disturbs ``vref`` by the
difference between the bypassed and filtered levels (at most 0.3 mV at 125 °C). ``vctrl`` starts at 0 V and
reaches ``vmid`` through the pump's preset buffer with a time constant of about 200 ns, so ``settle`` lasts
512 cycles. After a reset held for the time in Start-up, in a transistor start-up at ss and ff, both
temperatures and both supplies, the gate line is within 0.06 mV of its level when ``settle`` falls, ``vref``
is within 0.33 mV then and at the PFD's release, and within 0.55 mV over every count window of the band
searches (schematic, ``make startup``, from the operating point in reset). The hold comes from
``make startup-ramp`` at commit 8d88dbd (schematic, ``doc/startup_ramp_run.txt``): vdd rises from 0 V in
200 ns at ss, -40 °C and 0.665 V with R and C 20 % high, and ``rst_n`` is released after holds of 10 to 70 µs.
Holds of 40 µs and more meet these figures. After 35 µs ``vref`` is 0.54 mV low when ``settle`` falls, and
after 10 µs it is 9.4 to 14.3 mV low over the count windows. Other conditions were not run from a ramp.

Wire loads
~~~~~~~~~~

The figures assume 0.15 fF of wire on every block-to-block net (``cw_*`` in ``nikel_ring``) and on every
internal net. With every wire load doubled, the first release failed one row (``bandwidth_low`` at
ss_0p665v_125c, from 10.08 to 9.96 MHz), because the ring's own wires slow it by 0.27 %. The second release
has 11.7 % of margin on that row at 0.15 fF, and its doubled-wire runs have not been made yet (open row
``wire_loads_second_release``). Layout must keep every net inside the ring (``stage1``, ``stage2``,
``ring`` and the plate nets ``plate*_*``) at or below 0.15 fF of wire, or the trim table must be made again
from the extracted ring. "Margins with doubled wire loads" gives every row at every corner.

Trim table after layout
~~~~~~~~~~~~~~~~~~~~~~~

The trim table ``rtl/trim_table.svh`` is generated from the ring survey, which runs the schematic ring at
each process, at -40 and 125 °C and at both supply extremes. After layout, make the survey again from the
extracted ring and regenerate the table:

::

    make survey
    make trim

Then run the sign-off again, because the model rows and the band plan (``search_margin``, ``band_drift``)
depend on both.

Open rows
---------

These items are not met or not built yet. ``signoff/pending`` is the live list, and this table copies it as
it stands.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Reason
   * - ``corner_crossings``
     - Run once. The limiter gain, the pump match at slow and cold and the ring's cold operating point miss
       there and are not mended yet.
   * - ``wire_loads_second_release``
     - The doubled-wire runs predate the second release's limiter, regulator and trim table.
