# Design review table

Each finding of "Design review of the PFD and charge pump plan" is tied here to
the test or run that covers it in the project. A finding whose part is not built
yet names the part it waits for, and that part's row stays in the open-items list.

| ID | Finding | Covered by | State |
|---|---|---|---|
| DR1 | The literal dead-zone row had been made a stretch row | the deadzone bench and both binding rows of the block configuration | waits for the deadzone bench |
| DR2 | Magic's generator rings every device | `tests/test_devices.py::test_unit_device_has_no_ring_of_its_own` (a unit device carries no tap); the planted missing segment waits for the ring check | unit devices covered, ring fault waits for the ring check |
| DR3 | The ring check could pass on unlabelled nets or metal-bridged gaps | tests of the ring check | waits for the ring check |
| DR4 | A bare ring cannot pass signoff's LVS | ring sweep instances drawn around a unit device | waits for the ring primitive |
| DR5 | The PFD was described wrongly and the pump bench read DN with nothing held | the pump bench on the PFD netlist and on its known-answer circuit | waits for the PFD and the pump bench |
| DR6 | The locked pending list was missing | the lock check of every `signoff run` in CI, which compares `signoff/pending` and the limits with the locked copies | covered |
| DR7 | The mirror_length fault could be masked or could not be planted | `tests/test_devices.py::test_magic_raising_a_length_is_an_error` and `test_failed_magic_run_leaves_no_gds[magic_changes_width.sh]` (a parameter that Magic changes is an error and leaves no GDS); the fault itself waits for the block layout | parameter check covered, fault waits |
| DR8 | The reset_one_gate fault may not be catchable without slowing the design | the reset-overlap study and the fault run | waits for the PFD |
| DR9 | The rail bench ran its 1.1 V and 1.3 V points at 1.2 V, and small steps read as unit errors | the rail and lock benches, and the known-answer cases of the step measure | waits for those benches |
| DR10 | The rail bench alone could use the CI hour | the bench timing records | waits for the rail bench |
| DR11 | The amplifiers' complementary input leaves a dead band at -40 C and 1.1 V | the operating-point check | waits for the pump amplifiers |
| DR12 | The figures are as small as ngspice's default tolerances | `tests/test_sweep.py::test_simulation_tolerances_are_tighter_than_defaults` holds the [spice] options of the configuration under ngspice's defaults; the run with tolerances ten times tighter waits for the block benches | options covered, tolerance study waits |

## Second review

A second review of "PFD and charge pump on SKY130" and its specification raised
three cases. No part that they concern is built yet, so none could be simulated.
Each case holds for the design as written there, and its rule is carried in the
open-items row of the part it applies to.

| Case | What goes wrong | Rule for the part | Open-items row |
|---|---|---|---|
| 1 | With CPOUT at VDD the UP source has no headroom, so a matching loop that trims DN to equal UP turns DN off as well, and the loop cannot recover from a long UP pulse or a power-up with UP held | The trim range is limited so that an untrimmed part of the DN sink always carries most of the 50 uA. Recovery runs start CPOUT at VDD and at VSS and must see the pump pull it back | plan:schematic:pfd_cp |
| 2 | The amplifier budget points (0.35, 0.6 and 0.85 V) all fall outside the band near 0.4 to 0.55 V in which neither half of a complementary input pair conducts at ss, -40 C, 1.1 V, and no locked corner runs ss cold | Each amplifier is budgeted and checked at every 50 mV from 0.35 to 0.85 V at ss, -40 C, 1.1 V, and the full pump bench runs at that crossing | plan:check:operating_point, plan:study:crossings |
| 3 | Q integrated over a window that ends about 200 ns after the reset misses nearly all of the idle leakage of a 4 us cycle, so 1 nA of leakage (4 fC a cycle) passes the 0.45 fC budget | Q counts the whole reference period, or adds the settled idle current times the rest of the period to the windowed charge | plan:bench:deadzone |
