Margins with doubled wire loads
===============================

nikel-ring is a pre-layout design, and no analog block is drawn on ASAP7. Every block-to-block net and every
internal net of the schematics carries a wire capacitor of ``cwire``, 0.15 fF at every corner. To stand in
for layout, every bench was run again at every corner with ``cwire`` at 0.30 fF, and every row was compared.
All figures below are schematic figures, except the model rows (``model`` bench), which come from the
behavioural model with parameters that the model bench measures on the schematic in the same run.

Runs
----

The figures at 0.15 fF come from a clean-clone ``signoff run signoff/nikel-ring.toml`` (``.ci/run``) at
commit f9a7fa0. The figures at 0.30 fF come from ``make wires`` (``python3 -m nikel.wires run``, which calls
``signoff sim signoff/nikel-ring.toml ring limit pump duty model loop --at cwire=0.30e-15``), run in two
parts on snapshots of the repository: ``ring``, ``limit``, ``model`` and ``loop`` at commit 026ee61, and
``pump`` and ``duty`` at commit bce0ca6. The circuits in ``ip/`` and the benches are the same in both
snapshots and in the clean-clone run at commit f9a7fa0, so the two columns compare like with like. Later
commits brought ``fb`` out of the analog top for the control logic and load it with 1 fF for the logic's
input in every bench (commit 65ef1ed). That load is not in either column. The README's results come from
the later clean-clone run and include it. The logic rows are RTL and were not run again. The table is written by ``make wires-report`` (``python3 -m nikel.wires report``).

.. include:: wire_loads_table.rst

What moved
----------

The three rows that moved most in points of their limit are ``model_agreement``, ``static_phase_error``
and ``reference_spur``, and two more rows need a word: ``bandwidth_low``, the only row that fails with
doubled loads, and ``ceiling_below_divider``, whose limit is zero. Most rows move by less than 1 % of their
limit, because 0.15 fF is small against the nodes that set them.
The ring's stage nodes carry hundreds of fins of band load, the loop filter's C2 is 0.2 pF, and the
limiter, regulator and bias nodes that carry wire are DC nodes.

``bandwidth_low`` fails at the slow corner (10.08 MHz at 0.15 fF, 9.96 MHz at 0.30 fF, limit 10 MHz). The
least crossing at ``ss_0p665v_125c`` belongs to band 5 at N = 8, which the search can pick instead of band 6
when its count (29.7) is off by one, with trim 8. The extra load on the ring's
stage and band-plate nets slows the ring by 0.27 % at a fixed control voltage (a ring run at band 5 and
vctrl 0.383 V gave 3.2045 GHz at 0.15 fF, 3.1960 GHz with every wire doubled and 3.1963 GHz with only the
ring's wires doubled). The control voltage for 3.2 GHz then rises by 2 mV, further into the limiter's
compression, and the gain there falls from 4.05 to 4.00 GHz/V. The crossing follows the gain. The entry's
trim cannot simply be raised, because the same entry serves the fast process at -40 °C, where the ring survey puts
its gain at 8.7 GHz/V and its crossing at the top of the window. The mend is therefore not small, and the row stands
with this condition for layout: **every net inside the ring (``stage1``, ``stage2``, ``ring`` and the
plate nets ``plate*_*``) must keep at most 0.15 fF of wire**, or the ring survey and the trim table
(``make survey``, ``make trim``) must be made again from the extracted ring before the model rows are
judged. Note that an extracted ring is expected to run well below the schematic, so the survey will be
needed after layout in any case.

``ceiling_below_divider`` moves most in its own unit. The divider's highest working input frequency fell
from beyond the end of the search (three times the ceiling, 200 %) to 120 % above the ceiling at the slow
corner (9.97 GHz against a 4.53 GHz ceiling at 125 °C, 0.665 V and ``rscale`` 1.2). The divider is a chain of TSPC stages
whose dynamic nodes are loaded by a few fins, so the wire on those 39 nets is a large share of their
load. The row keeps more than a doubling of headroom.

``static_phase_error`` moved from 6.69 to 3.42 ps at tt (1.4 ps at ss, 4.6 ps at ff), about 11 points of
its 30 ps limit, in the direction of more margin. The PFD's reset pulse grew from 34.5 to 43.8 ps at tt
(the model bench's measured delays) and its output nets slowed. The static phase error is the net of the
skew between the up and dn paths and the pump's mismatch over the reset pulse, and the benches do not
separate the two terms, so which term moved is not known from these runs.

``model_agreement`` moved from 23.4 to 27.1 % at tt (44.6 to 46.1 % at ss, 7.6 to 5.9 % at ff). It is
pending already. The transistor loop's response follows the longer PFD reset and divider delays (divider
25.3 to 29.2 ps at tt), which the model takes from its own measurement, and the row stays dominated by the
offset between the ring in the loop and its tuning curve (see the failure notes).

``reference_spur`` is the third of the largest moves in points of the limit. It rose by 1.1 dB at tt
(-72.8 to -71.7 dBc), 2.4 dB at ss and 2.2 dB at ff, and keeps 35 dB of margin. The ripple on vctrl is a
dip while up and dn overlap at each reference edge. The doubled loads on the PFD's reset path widen that
overlap (the reset pulse above), and the first harmonic of the ripple grew from 26.1 to 29.8 uV at tt and
from 31.7 to 40.3 uV at ss.

The duty rows moved by less than 0.11 points.

Rows with less than 20 % margin
-------------------------------

The README's results table gives each row's margin at its worst corner as a share of the limit. These
binding rows have less than 20 % there at 0.15 fF:

``bandwidth_low`` (0.8 % at ss)
   A finer split of the trim table would raise it: the entries whose conditions span more than the
   window's 2.2 times (N = 8 band 5, N = 7 band 4) need the gain spread over temperature reduced, either by
   a limiter whose linear range reaches the top of the slow corner's band (so that the control voltage
   for 3.2 GHz is not in compression), or by a band step of about 7 % instead of 10 %, so that each entry
   is picked over a narrower range of conditions.

``bandwidth_high`` (7.6 % at ff)
   The same two changes lower it, because the high crossings come from the same entries at -40 °C.

``phase_margin`` (16.5 % at ff)
   The least margin comes with the highest crossing, which at the fast corner lies closest to the pole
   of C2 (near 94 MHz). A C2 of 0.15 pF in place of 0.2 pF would move that pole to about 125 MHz and
   raise the margin, and the larger ripple would cost the reference spur about 2.5 dB of its 36 dB.

``duty_low`` and ``duty_high`` (7.7 % and 5.8 % at ss with doubled loads; 8.0 % and 5.8 % at 0.15 fF)
   These rows are a window of ±5 points about 50 %, so their margin as a share of the limit looks small
   even though the worst seeds (18 and 8) stay within 1.9 points of 50 %. Wider restorer and first driver devices
   in the output buffer would shrink the mismatch (sigma falls as one over the square root of the fins),
   at the cost of load on the ring.

``lock_typical``, ``lock_corners`` and the logic rows are pass-or-fail figures (1 for locked, 0 failures),
and a margin does not apply to them.

Second release
--------------

The second release replaced the limiter (filtered source gates and ``vmid``, its own copy of the pump
current, a sixteenth of the impedance), resized the regulator's error amplifier, and made the ring survey
and the trim table again. The table above predates it, and the doubled-wire runs (``make wires``) have not
been repeated on the new circuits. That is an open item in ``signoff/pending`` (``wire_loads_second_release``).
The rows that moved most at 0.15 fF between the two releases are ``jitter`` (33.7 to 3.04 ps at tt),
``model_agreement`` (44.5 to 7.4 % at ss), ``power`` (1.59 to 2.98 mW at tt, from the limiter's sixteen-times
currents and its copy) and ``bandwidth_low`` at ss (10.08 to 11.18 MHz, from the new trim table). The
README's results name the runs behind these figures. The limiter and the regulator carry wire on every
internal net as before, and the new nets of the limiter (the copy servo and the two filters) are DC nodes,
so the second release should move with doubled loads about as the first did, but this has not been run.
