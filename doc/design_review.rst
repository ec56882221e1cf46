Design review
=============

Every finding of "Design review of the PFD and charge pump plan" has a row here,
with the case that fails without its fix, how much it matters, the fix that the
design now carries, and the test or run in this repository that covers it. Where
the part a finding guards is not built yet, the row names the part it waits for,
and that part's row stays in ``signoff/pending``.

Severity is *high* where the fault would let a block be signed off while a
binding row of the specification is unmet, *medium* where it would cost a
release or the CI hour without a wrong sign-off, and *low* where it only
affects a record.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At ss, 100 C, 1.1 V a pump with a 1.5 ns reset overlap and 0.5 uA of
       mismatch nets 0.75 fC in a zero-error cycle, so net_ratio at -30 ps is
       0.5, while the only binding row subtracted Q(0) and read 1.0.
     - high
     - deadzone (net_ratio) and deadzone_gain are both binding, each with a
       maximum of 1.5, in the locked specification table.
     - ``benches/deadzone.sp`` prints both ratios, and ``signoff/pfd_cp.toml``
       holds both rows (deadzone/schematic and deadzone_gain/schematic until
       the layout exists). The two rows are held by the lock check of every
       ``signoff run``. On the schematic, deadzone misses and is listed.
   * - DR2
     - The kit generator's default guard 1 gives each unit its own tap ring,
       so a ring segment removed around the pump still leaves every device
       ringed and the ring check passes.
     - high
     - Unit devices are drawn with guard 0, and the ring primitive draws the
       only rings.
     - ``tests/test_devices.py::test_unit_device_has_no_ring_of_its_own``;
       ``tests/test_ringcheck.py::test_removed_segment_fails`` (each side of
       each kind, around Magic units); the fault ring_gap in
       ``signoff/primitives.toml``, which the faults check plants on every
       ringed sweep instance. The block's ring_segment fault waits for the
       block layout.
   * - DR3
     - With only ports labelled, the dummy node and bias nets touch no
       checked device and pass, and a tap gap bridged by li1 or met1 passes a
       closure rule that counts metal.
     - high
     - Every sensitive net is labelled under its schematic name. The check
       fails on a listed net with no label or no device, and closes a ring by
       tap diffusion with its implant (and n-well for the n ring) alone.
     - ``tests/test_ringcheck.py``: ``test_gap_bridged_by_metal_fails`` (li1
       and met1, both kinds), ``test_unlabelled_net_fails`` and
       ``test_net_on_no_device_fails``.
   * - DR4
     - A bare ring's subcircuit holds no device, and signoff's LVS refuses it,
       so the sweep could never pass.
     - medium
     - Each ring size is signed off around a unit device of its polarity. The
       bare ring is a building block and not a listed cell.
     - The ``ring_p_*`` and ``ring_n_*`` cells of ``signoff/primitives.toml``
       (drc, lvs and pex in ``signoff run``), and
       ``tests/test_rings.py::test_netlist_matches_layout``.
   * - DR5
     - The pump bench held UP with one REF edge and then gave one DIV edge,
       which set DN and let the reset clear both, so Idn read leakage and the
       mismatch 200 %.
     - high
     - REF sets UP, DIV sets DN and the reset clears both. The bench drives two
       REF edges, reads Iup, then two DIV edges, reads Idn, and the dead-zone
       charge is taken from the second cycle.
     - ``benches/pump.sp``; ``tests/test_pump_bench.py`` (from idle, UP held
       and DN held at time zero, a pump with no reset reads 216 %, and the read
       windows lie inside the held states);
       ``tests/test_pump_bench_pfd.py`` (the bench on the schematic's detector
       from both start states). ``benches/deadzone.sp`` drives the same five
       pulses before its periods and measures from the first period after
       them.
   * - DR6
     - With no locked pending list, a met row that later misses can be put
       back on the project's list, turning FAIL into OPEN.
     - high
     - The lock folder holds ``signoff/pending``. The project's copy may only
       drop or narrow rows or add 'tool:' rows.
     - The lock check of every ``signoff run`` in CI.
   * - DR7
     - A matching loop pulls a shortened DN mirror back and hides it, a pfet at
       the 0.35 um floor cannot be shortened, and Magic raises a short length
       with only a warning.
     - medium
     - The patch halves L of the nfet that sets the 10 uA branch into the pfet
       diode, drawn at 0.5 um or more. The build fails when Magic reports a
       changed parameter.
     - ``tests/test_devices.py::test_magic_raising_a_length_is_an_error`` and
       ``test_failed_magic_run_leaves_no_gds[magic_changes_width.sh]``. The
       fault itself waits for the block layout (``plan:fault:mirror_length``).
   * - DR8
     - The PFD already holds UP and DN high through its own gates for longer
       than the switches need, so one reset gate may still meet the rows, and
       an odd cut inverts the reset.
     - medium
     - The cut keeps the reset's polarity, the ratio divides by the larger of
       45 uA and the measured Icp, and the reset-overlap study records both
       overlaps. A catch that fails stays listed as a miss.
     - ``tests/faults/reset_one_gate.patch`` drives RSTB from the reset gate
       and leaves the chain on an unused net, so the polarity is kept. It is
       the [[fault]] reset_one_gate of ``signoff/pfd_cp.toml``, which must
       fail deadzone_gain/schematic. The reset-overlap study (``make
       overlap``) records the pulse of the reset gate alone against the
       drive path's need. The layout half waits for the block layout.
   * - DR9
     - The grid source was an ideal 1.2 V, so the 1.1 V and 1.3 V points ran
       at 1.2 V, and a 20 uV step reads as a unit error against a 1 mV limit.
     - high
     - The grid source is {vdd}, and the lock and rail benches list step_mv
       under as_printed. The step measure has known answers near 20 uV and
       just past 1 mV.
     - ``benches/lock.sp`` lists step_mv under as_printed in
       ``signoff/pfd_cp.toml``; ``tests/test_lock_bench.py`` reads 20 uV, 0.2 mV
       and 1.05 mV on a stand-in, steps of both signs and a run cut short. The
       rail bench waits (``plan:bench:rail``).
   * - DR10
     - 36 rail runs with the grid ringing most of every counter period take
       45 to 60 minutes of a 2-core hour.
     - medium
     - A 65.0625 MHz counter clock meets four alignments in one five-cycle
       run, the CI form injects current only near the REF edges, and each
       bench's seconds are recorded.
     - Waits for the rail bench. The run times recorded so far are in the
       primitive library's design notes.
   * - DR11
     - At ss, -40 C, 1.1 V a complementary lvt input pair has a band near 0.4
       to 0.55 V where neither half conducts.
     - high
     - Replaced by the fix of DR17.
     - The dummy-node driver (``xschem/follower.sch``) has an nfet and a pfet
       input pair. ``make opcheck`` sweeps both tails in 5 mV steps at every
       locked corner and supply and gates the union: at ff, -40 C, 1.1 V the
       tails overlap from 0.48 to 0.58 V, and one is saturated from 0.30 to
       0.90 V everywhere. At ss, -40 C, 1.1 V the stage has a dead band from
       0.43 to 0.52 V, printed without gating, with the dummy node within
       3.4 mV of CPOUT (pump design notes, sections Dummy node and
       Operating-point check). ``tests/test_opcheck.py`` holds the union on a
       complementary stand-in.
   * - DR12
     - Default tolerances allow 4 fC over a 4 us integral against a 1.5 fC
       signal, and 0.6 mV on 0.6 V against a 1 mV limit.
     - high
     - Tighter [spice] options in every configuration, and one tt run with
       every tolerance ten times tighter that must agree within 0.05 in each
       charge ratio and 0.05 mV in each step.
     - ``tests/test_sweep.py::test_simulation_tolerances_are_tighter_than_defaults``.
       ``signoff/pfd_cp.toml`` adds trtol=1: with the default, deadzone_gain
       at ss, 1.2 V scattered from 0.58 to 1.48 and with trtol=1 read 1.09 to
       1.11 (pump design notes, section Dead-zone and lock benches). A 10 ns
       maximum step and the KLU solver moved no dead-zone figure at tt, 1.2 V
       by more than 2e-4 of a ratio, nor a lock step by more than 1 uV (pump
       design notes, section Run times). The tolerance study waits
       (``plan:study:convergence``).
   * - DR13
     - With CPOUT at VDD the UP replica carries almost nothing, so the loop
       trims the DN sink off and the synthesizer never pulls back from the
       rail.
     - high
     - The DN sink has a fixed part of at least 40 uA and a trimmed part of at
       most 20 uA, and the recovery row needs 25 uA pulling back from each
       rail.
     - No matching loop is drawn. One was designed in an exploration deck
       with a fixed 41 uA and a steered 20 uA trim: it held Iup - Idn within
       0.023 uA in DC and pulled 41 uA back from VDD, but lagged the pump
       bench's 100 ns steps (4.9 % against 2.05 % for the plain pump), and
       the mismatch term it removes is under 0.5 fC against 4 to 8 fC of
       skew and injection (pump design notes, section Charge budget).
       ``benches/recovery.sp`` with ``tests/test_pump_bench.py::test_recovery*``
       (a sink trimmed off at VDD reads near 0 and below 25). The recovery row
       reads at least 49.5 uA at all nine points on the schematic.
   * - DR14
     - The budget points 0.35, 0.6 and 0.85 V all pass while neither input
       pair conducts at 0.5 V.
     - high
     - Replaced by the fix of DR17.
     - ``make opcheck`` prints the ss, -40 C, 1.1 V crossing without gating
       (DR17 row). The full pump bench has not run there on the drawn design;
       its one run, on attempt 14's design, is in the pump design notes,
       section Pump rows on the schematic. The crossing study waits
       (``plan:study:crossings``).
   * - DR15
     - A charge window ending 200 ns after the reset counts 0.2 fC of a 1 nA
       idle current, so net_ratio reads 0.87 where the whole period gives
       -1.7.
     - high
     - Q is integrated over one whole reference period. The known-answer test
       includes a 1 nA idle current and expects the full 4 fC.
     - ``benches/deadzone.sp`` integrates each whole 4 us period;
       ``tests/test_deadzone_bench.py`` reads the 4 fC of 1 nA of idle current
       in net_ratio and none of it in gain_ratio.
   * - DR16
     - With one shared dummy node, the UP charge of a -30 ps error sits on the
       dummy and switch nodes and returns to CPOUT, so both ratios read 0.40.
     - high
     - The dummy node holds at least 30 times the larger switch node's
       capacitance, or UP and DN each get a dummy node and driver. The sizing
       code computes both capacitances.
     - ``designs/pfd_cp/sizing.py`` computes 168.5 fF (UP) and 101 fF (DN)
       and draws 5.05 pF, checked by
       ``tests/test_sizing.py::test_dummy_node_is_stiff`` and against a ramp
       in ``test_switch_node_by_a_ramp``. The driver holds the node over
       microseconds with 2.9 ohm at 100 Hz (``tests/test_follower.py``
       compares the hand figure with .ac). The dead-zone bench reads a gain
       near 0.5 on a stand-in with C_D equal to C_S
       (``tests/test_deadzone_bench.py``), and deadzone_gain is met on the
       schematic at every point with the tracking driver (1.04 to 1.22).
   * - DR17
     - Diode-connected lvt devices need 1.33 V together at ss, -40 C, so points
       at 0.45, 0.5 and 0.55 V fail every run, while a narrower band can fall
       between 50 mV points.
     - high
     - The sizing states each amplifier's relied-on CPOUT range, and the
       operating-point check finds band edges in 5 mV steps at every locked
       corner and supply. Outside the range the amplifier settles safely.
     - The sizing relies on the dummy-node driver from 0.35 to 0.85 V with a
       guard of 50 mV (sizing record), and ``make opcheck`` in ``make test``
       sweeps its tails at every locked point and gates the union's edges
       and the tracking error (18.6 mV). The safe state at the crossing is
       the dummy node within 3.4 mV of CPOUT. ``tests/test_opcheck.py``: an
       edge just inside and just outside the range plus 50 mV, a
       complementary stage with a dead band one step either side of the
       guard and its tails in both orders, tracking errors of both signs in
       both orders and just past the limit, a crossing that never gates.
   * - DR18
     - At ss, 100 C, 1.1 V with Icp of 47 uA and Q0 of -0.44 fC, inside a
       fixed 0.45 fC budget, net_ratio is 0.69.
     - high
     - The budget is abs(Q0) <= (g - 0.70) x 45 uA x 30 ps with g the smaller
       measured small-error gain.
     - ``designs/pfd_cp/sizing.py`` holds the budget at g = 0.97, 0.36 fC,
       checked by hand in ``tests/test_sizing.py::test_charge_budget_by_hand``.
       The dead-zone bench prints Q0 (q0_fc) at every point, and the design
       notes give the budget term by term. The zero-error charge misses the
       budget and the row is listed.
   * - DR19
     - A pump sized for 5 % of 3-sigma mismatch has 0.83 uA of sigma in
       Iup - Idn, 0.83 fC over a 1 ns overlap, so one sample in three fails
       the literal row while every corner passes.
     - high
     - The sizing budget states the random terms at 3 sigma, and the dead-zone
       deck runs over mismatch outside CI.
     - The budget record states 1.17 fC at 3 sigma from Iup - Idn over the
       overlap and 1.40 fC from the driver's offset (1.73 mV sigma); the
       driver's output resistance times 1 uA of idle current is 3 uV
       (``make follower``, ``make budget``). ``make mc-deadzone
       SAMPLES=40`` with the driver: q0_fc sigma 2.11 fC, net_ratio sigma
       2.55, gain_ratio 1.04 to 1.22 (pump design notes, section Dead-zone
       and lock benches).
   * - DR20
     - A loop locked at 0.45 V with the dummy node at 0.65 V nets 47 fC a
       cycle, 2.35 mV on 20 pF, and a lock bench started at 0.6 V only never
       sees it.
     - high
     - The lock bench starts at 0.35, 0.6 and 0.85 V, and the dummy driver is
       relied on over the whole range or the miss is listed.
     - ``benches/lock.sp`` (three copies of the block, one for each start).
       With the tracking driver, relied on over 0.35 to 0.85 V, lock_step is
       met at every point and start on the schematic, worst 0.49 mV at ss,
       1.3 V from 0.35 V (6.42 mV with the fixed divider).
   * - DR21
     - 20 ps between the true and complement gate edges moves 1.4 to 2.6 fC
       between UP and DN, with a sign that changes with the corner.
     - high
     - The budget carries S x t_skew with S measured at every corner, and the
       study reports the skew against the limit that its share gives.
     - ``designs/pfd_cp/overlap.py`` (``make overlap``) measures S and the skew
       of both pairs at every point, with ``tests/test_overlap.py``; the sizing
       measures S on each edge of the drawn switch and states the limit on
       each edge (``designs/pfd_cp/branch.py``, ``tests/test_branch.py``). The
       split (``make budget``) measures the skew term on the block: with the
       matched drivers and the 3 um switch it is +0.13 to +0.73 fC (0.7 to
       3.5 fC before), over its share, and the worst edge is over its limit at
       five points, a miss named in the deadzone/schematic row.
   * - DR22
     - A replica reset left in place by a one-gate cut keeps both rows met, so
       the fault cannot fail, and its longer path cuts the allowed mismatch.
     - medium
     - If a replica is used, the fault bypasses it, and the budget takes the
       replica's overlap.
     - No replica is drawn: the reset is an inverter chain whose length the
       reset-overlap study sets, and reset_one_gate cuts that chain.
   * - DR23
     - A check that takes every ring to VSS fails the correct sweep cells,
       and one that takes any net passes a ring tied to CPOUT.
     - high
     - The ring check reads each ring's supply net from the primitive's
       record and counts a ring only when its tap is contacted on metal to
       that net.
     - ``tests/test_ringcheck.py`` (a ring with no contact on its tap, a ring
       tied to D, a ring on BULK and D, a supply that is not labelled) and
       ``tests/test_rings.py::test_sweep_lists_each_ring_supply``, which
       passes every ringed sweep cell; ``make rings`` in CI.
   * - DR27
     - No netlist holds a switch's gate poly, so a 13.5 um pfet finger
       contacted at one end trails its nfet by some 13 ps, several fC at the
       old switches' sensitivity, while every simulation reads no lag.
     - high
     - The switch primitive draws both devices of a pair with one finger
       width of at most 3 um and contacts every gate at both ends. The sizing
       computes the remaining lag by hand and charges it to the skew share.
     - ``bakeplate/switch.py`` (``gate_resistance``, ``gate_capacitance``,
       ``finger_lag``, ``pair_lag``) with ``tests/test_switch.py``: the 13.5 um,
       L = 0.35 um finger held to 1.9 kohm and 46 fF, both ends at a quarter
       of one end, a finger of 3.005 um refused, and licon over poly at both
       ends of every finger in the GDS. The drawn switch of 3 and 6 fingers of
       3 um leaves -0.004 ps (sizing record). The six sweep switches pass DRC,
       LVS and PEX in ``signoff run signoff/primitives.toml``.
   * - DR28
     - The edge-shape term (0.5 to 1.9 fC) and the cascode kick had no share
       of the budget, so no limit followed for the rise-to-fall difference or
       the cascode lines' decoupling.
     - high
     - Every term of Q0 has its share in the sizing, and the skew limit on each
       edge, the rise-to-fall tolerance and the CASCN decoupling follow from
       them. The split measures each term on the block.
     - ``designs/pfd_cp/sizing.py`` (``shares``, ``decoupling``) with the
       hand and either-order cases in ``tests/test_sizing.py``; S and E from
       ``designs/pfd_cp/branch.py``, held to an ideal stand-in's hand figures
       in ``tests/test_branch.py``; ``make budget`` runs the split
       (``designs/pfd_cp/split.py``, ``tests/test_split.py``) and marks each
       term against its share. On the drawn design the cascode term is within
       its share, the skew, edge and own terms are not, and the row stays
       listed (design notes, Split of the zero-error charge).
