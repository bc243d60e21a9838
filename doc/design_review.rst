Design review
=============

This page keeps the failing cases that the design reviews of the dldo10m plan found, the rule that the design follows for each, and the test, run or pending row that covers it. Findings R1 to R14 of the first reviews are entered by a later change.

Second review
-------------

The second review worked from the plan and the specification alone. Both of its cases held for the plan. Case S1 was taken through a behavioural study of the coarse down path on the real power stage schematic. Case S2 depends on the control and the CT comparators, so it rests on the text of the architecture (section "Start-up and enable").

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 28 18

   * - ID
     - Failing case
     - Severity
     - Rule
     - Covered by
   * - S1
     - The large down branch leaves too much charge on G after the slope detector stops it. On a 1 to 2 mA step with a 10 ns edge at tt_hot, VIN 1.8 V, VOUT turns at 0.940 V, and a 3 mA branch with a 1 ns slope RC and a 2 ns turn-off delay moves 8.1 pC after the valley against the 1.7 pC between the valley and VrefH. VOUT crosses VrefH while the branch is still on and settles at 1.446 V. Without the turn-off delay it reaches 1.180 V, and with a stop at the valley itself 1.090 V, because at the valley M1 carries the load plus the share of the branch current that C_C draws from VOUT (4.88 mA against 2 mA). With the 2 ns turn-off delay the 0.1 to 10 mA step also crosses VrefH (1.179 V). At ss_cold, VIN 1.2 V, the same cases give 1.165 V, 1.101 V, 1.051 V and 1.040 V.
     - blocks no_deadzone_crossing and recovery, and the regulation and limit-cycle rows after any disturbance that ends in a partial load step
     - The large branch's current fades to almost nothing by the VOUT turning point, for example by scaling it with the sensed slope, and the charge it moves after the turning point stays below C_C times the distance from the valley to VrefH. The loop model and an own bench beside load_step check this on partial steps such as 1 to 2 mA as well as on 0.1 to 10 mA, at every corner.
     - pending row ``plan:case:s1_large_branch_turn_off``, study decks ``studies/second_review/turn_off_tt_hot.sp`` and ``studies/second_review/turn_off_ss_cold.sp``
   * - S2
     - Start-up is to end when VOUT first enters the deadzone, but while the CT comparators are held in reset nothing compares VOUT with VrefL or VrefH. The clocked comparator tells only which side of Vref VOUT is on, once per clock. A small branch of 100 uA, which the 10 mV turn-off rule allows at a 2 ns delay, moves 10 pC when left on for one 100 ns clock, or about 500 mV of VOUT, so VOUT can step across the deadzone in both directions without end. Arming on the first change of the clocked decision can arm with VOUT hundreds of millivolts from a bound, and a step of that size on C1 corrupts the stored threshold until the next reset.
     - blocks start-up, and no sign-off row covers start-up
     - During start-up the control compares VOUT with both bounds, for example by switching the clocked comparator between VrefL and VrefH, and arms the CT comparators only when VOUT is found between them. Each start-up packet moves VOUT by well under the 50 mV deadzone, that is well under C_C times 50 mV (1 pC at 20 pF).
     - pending row ``plan:case:s2_start_up_detection``, then the start_up bench from 0 V and from VOUT precharged to VIN

The S1 figures at tt_hot come from ``OMP_NUM_THREADS=1 ngspice -b studies/second_review/turn_off_tt_hot.sp`` and those at ss_cold from ``OMP_NUM_THREADS=1 ngspice -b studies/second_review/turn_off_ss_cold.sp``, both after ``make build``. The stand-in models the comparators as ideal thresholds with delays and the large branch as a switched current source, and it has no small branch, no up path and no fine loop. The Large-branch turn-off study beside the decks gives every case and what was left out.
