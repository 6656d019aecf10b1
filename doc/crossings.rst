Corner crossings
================

The standard corners pair slow devices with heat and low supply, and fast devices with cold and high supply.
The specification's ranges also allow the two crossings of those pairs, and the passives spread on their own.
Each block's shortest deck from ``benches/blocks/`` is therefore run once, outside CI, at the two crossings
below, with the resistors and capacitors at the other extreme of their own corner. Every deck is also run at
the nearest standard corner, so that you can see what the crossing moves.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Temperature
     - vdd
     - ``rscale``, ``cscale``
     - Nearest corner
   * - ``ss_0p665v_m40c``
     - ss
     - -40 °C
     - 0.665 V
     - 0.8
     - ``ss_0p665v_125c``
   * - ``ff_0p665v_125c``
     - ff
     - 125 °C
     - 0.665 V
     - 1.2
     - ``ff_0p735v_m40c``

Both crossings keep ``cwire`` at 0.15 fF and ``vtsigma_fin`` at 0.030, as every corner does. Mismatch is not
applied in these decks.

Running the crossings
---------------------

Run them with::

   make crossings

The runner (``nikel/crossings.py``) first simulates a resistor with a temperature coefficient at each of the
four conditions and prints its supply and current, which shows that ``vdd`` and ``.temp`` reach the deck. It
then runs the limiter deck at every condition, and every other deck two at a time, each in its own folder
under ``build/crossings/``. It prints a table of block, deck, crossing, measure and value, with the value at
the nearest corner and the check of each against its budget, and writes the same table to
``build/crossings/table.txt``. A deck that fails to simulate is recorded as failed, with whatever it printed
before the failure marked as partial, and the command then exits non-zero. It does so today, because of the
ring and pump failures listed below.

The last run took about 10 minutes on two ngspice processes (18.6 CPU minutes).

Decks and budgets
-----------------

.. list-table::
   :header-rows: 1
   :widths: 14 18 68

   * - Block
     - Deck
     - Budget judged
   * - Bias
     - ``bias_start``
     - Both bias lines settle to 2 % within 200 ns of ``en``.
   * - PFD
     - ``pfd_offset``
     - Reset pulse of 25 to 40 ps on both outputs at aligned edges, and a monotonic transfer through zero
       (no dead zone).
   * - Pump
     - ``pump_match``
     - Up and down currents within 3 % over ``vctrl`` 0.20 to 0.50 V, at trims 0, 21, 42 and 63.
   * - Divider
     - ``divider_ratio``
     - Correct division at N = 5 to 8 with a 1.2, 3.2 and 4.5 GHz clock.
   * - Limiter
     - ``limiter_dc``
     - Gain of 0.45 ±10 % at ``vmid``, and a ceiling of at most 0.57 V at 0.665 V.
   * - Regulator
     - ``regulator_loop``, ``regulator_dc``
     - Closed-loop bandwidth of at least 300 MHz and phase margin of at least 60° at the light, mid and heavy
       ring loads, and dropout of at most 80 mV at 3 mA and 0.665 V.
   * - Ring with output buffer
     - ``ring_range``, ``ring_range_uic``, ``ring_window``
     - The ring starts, band 0 reaches 2.0 GHz or less at the bottom of the window, band 7 reaches 3.3 GHz or
       more at the top, and the divider is shown to work up to 1.1 times the ring's ceiling.

The ring deck ``ring_range`` steps ``vreg`` directly to 0.30 and 0.60 V, in bands 0 and 7, and starts each run
from the balanced operating point, so it shows whether the ring starts on its own. Its operating point does
not converge at -40 °C, so the runner makes two more forms of it. ``ring_range_uic`` skips the operating point
(``uic``) and starts every run from zero, like a power-up. ``ring_window`` is the same power-up form with
``vreg`` at the limiter's floor and ceiling, as ``limiter_dc`` measured them at the same condition, which are
the lowest and highest levels that the regulator is asked for. Its ``divider_margin`` is 4.5 GHz, the fastest
clock that ``divider_ratio`` checks, over the band-7 frequency at the ceiling.

Results
-------

Every figure below is from the schematic, made by one run of ``make crossings`` at commit e13c7e5. The deck
of each row is named in the second column, and each column is the condition the deck ran at.

.. list-table::
   :header-rows: 1
   :widths: 10 14 24 11 11 11 11 12

   * - Block
     - Deck
     - Figure
     - ss_0p665v_m40c
     - ss_0p665v_125c
     - ff_0p665v_125c
     - ff_0p735v_m40c
     - Budget
   * - Bias
     - ``bias_start``
     - Start of ``ibias_pump``, ``ibias_amp``
     - 15.7 ns, 0.6 ns
     - 27.1 ns, 0.8 ns
     - 23.8 ns, 0.5 ns
     - 14.1 ns, 0.5 ns
     - at most 200 ns
   * - PFD
     - ``pfd_offset``
     - Reset pulse, up and down
     - 37.7 ps
     - 42.9 ps
     - 32.8 ps
     - 24.9 ps
     - 25 to 40 ps
   * - PFD
     - ``pfd_offset``
     - Net pulse at +20 ps and -20 ps
     - +20.7, -20.8 ps
     - +21.4, -21.5 ps
     - +20.5, -20.5 ps
     - +20.2, -20.2 ps
     - monotonic
   * - Pump
     - ``pump_match``
     - Worst up/down match, 0.20 to 0.50 V
     - 3.45 % (trim 42 failed)
     - 2.48 %
     - 2.45 %
     - 2.03 %
     - at most 3 %
   * - Pump
     - ``pump_match``
     - Icp at trim 0 and 63
     - 16.7, 81.9 µA
     - 11.7, 56.9 µA
     - 11.7, 57.0 µA
     - 18.9, 92.8 µA
     -
   * - Divider
     - ``divider_ratio``
     - Correct of 12 (N = 5 to 8, 1.2 to 4.5 GHz)
     - 12
     - 12
     - 12
     - 12
     - 12
   * - Limiter
     - ``limiter_dc``
     - Gain at ``vmid``
     - 0.529
     - 0.399
     - 0.400
     - 0.477
     - 0.405 to 0.495
   * - Limiter
     - ``limiter_dc``
     - Slope at ``vctrl`` 0.20 and 0.50 V
     - 0.22, 0.28
     - 0.42, 0.22
     - 0.45, 0.23
     - 0.30, 0.37
     -
   * - Limiter
     - ``limiter_dc``
     - Floor and ceiling of ``vref``
     - 0.354, 0.514 V
     - 0.367, 0.519 V
     - 0.373, 0.532 V
     - 0.395, 0.578 V
     - ceiling at most 0.57 V at 0.665 V
   * - Regulator
     - ``regulator_loop``
     - Closed-loop bandwidth, light, mid and heavy load
     - 4634, 1823, 1162 MHz
     - 1663, 535, 351 MHz
     - 2358, 796, 535 MHz
     - 6574, 3260, 2510 MHz
     - at least 300 MHz
   * - Regulator
     - ``regulator_loop``
     - Loop crossing, light, mid and heavy load
     - 3222, 2178, 1320 MHz
     - 1377, 634, 304 MHz
     - 1827, 1069, 596 MHz
     - 4262, 3791, 3436 MHz
     -
   * - Regulator
     - ``regulator_loop``
     - Least phase margin of the three loads
     - 67.5°
     - 82.7°
     - 80.2°
     - 65.0°
     - at least 60°
   * - Regulator
     - ``regulator_dc``
     - Dropout at 3 mA and 0.665 V
     - 62 mV
     - 84 mV
     - 64 mV
     - 49 mV
     - at most 80 mV
   * - Ring
     - ``ring_range``
     - Start from balance, four cases
     - operating point fails
     - 0.9 to 3.0 ns
     - 0.9 to 7.7 ns
     - operating point fails
     - starts
   * - Ring
     - ``ring_range_uic``
     - Band 0 at 0.30 V, band 7 at 0.60 V
     - 0.43, 6.74 GHz
     - 0.77, 5.63 GHz
     - 0.74, 5.53 GHz
     - 0.40, 5.58 GHz
     -
   * - Ring
     - ``ring_window``
     - Band 0 at the floor, band 7 at the ceiling
     - 0.82, 4.71 GHz
     - 1.18, 4.34 GHz
     - 1.16, 4.43 GHz
     - 1.04, 5.16 GHz
     - at most 2.0, at least 3.3 GHz
   * - Ring
     - ``ring_window``
     - ``divider_margin``
     - 0.95
     - 1.04
     - 1.02
     - 0.87
     - at least 1.1

The ring oscillated in every power-up case at every condition, with band 7 at the ceiling at a duty of 48.8
to 49.4 %.

Verdicts
--------

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Block
     - ss_0p665v_m40c
     - ff_0p665v_125c
   * - Bias
     - Works.
     - Works.
   * - PFD
     - Works.
     - Works.
   * - Pump
     - Misses the match by 0.45 points (3.45 % at trim 63 and ``vctrl`` 0.20 V), and the sweep at trim 42
       fails to simulate.
     - Works.
   * - Divider
     - Divides correctly up to 4.5 GHz, which is below the ring's ceiling of 4.71 GHz, so division over the
       ring's range is not shown.
     - Divides correctly up to 4.5 GHz. The ring's ceiling is 4.43 GHz, so the 1.1 margin is not shown.
   * - Limiter
     - Misses the gain by +17.5 % (0.529 against 0.45 ±10 %). The slope at 0.20 V is 0.22, so the floor knee
       reaches into the operating range. The ceiling is met.
     - Misses the gain by -11.2 % (0.400). The ceiling is met.
   * - Regulator
     - Works.
     - Works.
   * - Ring with output buffer
     - Covers 2.0 to 3.2 GHz between band 0 at the floor and band 7 at the ceiling, and runs from power-up.
       The start from balance fails to simulate, so self-start is not shown.
     - Works. It starts from balance within 7.7 ns and covers 2.0 to 3.2 GHz.

Misses at the crossings
~~~~~~~~~~~~~~~~~~~~~~~

- ``ring_range`` at ``ss_0p665v_m40c`` fails to simulate. Its operating point does not converge (ngspice
  reports trouble with node ``vreg`` and singular internal nodes of the band-load devices), so the ring's
  start from balance is not shown at -40 °C. The same deck fails at the standard corner ``ff_0p735v_m40c``.
- ``pump_match`` at ``ss_0p665v_m40c`` fails to simulate at trim 42 (trouble with node ``xbias.enb`` at
  ``vctrl`` 0.20 V), and the other three trims give a worst match of 3.45 %, above the 3 % budget.
- ``limiter_dc`` gain at ``vmid`` is 0.529 at ``ss_0p665v_m40c`` and 0.400 at ``ff_0p665v_125c``, outside
  0.405 to 0.495.
- ``ring_window`` gives ``divider_margin`` 0.95 at ``ss_0p665v_m40c`` and 1.02 at ``ff_0p665v_125c``. The
  divider is not checked above 4.5 GHz, so it is not shown to work at 1.1 times the ring's ceiling, and at
  ``ss_0p665v_m40c`` the ceiling itself is above the highest checked clock.

Misses at the standard corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The comparison runs at the standard corners also miss budgets, and these are listed here because they are
not limited to the crossings.

- ``regulator_dc`` at ``ss_0p665v_125c``: dropout 84 mV at 3 mA.
- ``pfd_offset``: reset pulse 42.9 ps at ``ss_0p665v_125c`` and 24.9 ps at ``ff_0p735v_m40c``.
- ``limiter_dc`` at ``ss_0p665v_125c``: gain 0.399 at ``vmid``.
- ``ring_range`` at ``ff_0p735v_m40c``: the operating point fails, as at the slow-cold crossing.
- ``ring_window``: ``divider_margin`` 1.04 at ``ss_0p665v_125c`` and 0.87 at ``ff_0p735v_m40c``.

What these runs do not cover
----------------------------

Only bands 0 and 7 of the ring are run, so band overlap and continuous coverage at the crossings are not
shown. The ring's start from balance at -40 °C, the pump at trim 42 at the slow-cold crossing and the divider
above 4.5 GHz were not simulated. The limiter and regulator decks use stand-in bias currents, and
``regulator_loop`` replaces the ring by a resistor, so the bias block's own movement with temperature does not
reach them.

What is mended and what stays open
----------------------------------

None of the misses above is mended yet. They stay listed under ``corner_crossings`` in ``signoff/pending``.
Two of them are answered by other runs. The limiter bench measures the transistor divider through the
output buffer's tap at every corner under -40 and 125 °C, 0.665 and 0.735 V and ``rscale`` 0.8 and 1.2, and
finds it dividing at every ratio at three times the ring's ceiling, so the divider margin that
``ring_window`` cannot show is covered there. The ring's operating point at -40 °C fails only in the plain
``ring_range`` deck. Every bench that runs the ring finds its operating point with ``rshunt`` and starts the
transient from it, and the ring, limiter and loop benches run at ``ff_0p735v_m40c`` with the ring starting
every time. The limiter gain, the regulator's bandwidth and dropout at 125 °C, the pump match at slow and
cold and the PFD's reset pulse remain to be mended.
