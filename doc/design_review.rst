Design review
=============

The plan was reviewed before design work by readers who had no part in it, working concrete cases
through it by hand. A second reading of the plan and the specification added the cases S1 to S3.
Each row names the fix and the bench or row that covers it. Figures quoted come from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - Pump NMOS on the substrate: at 1.0 to 2.4 V of source voltage the hv threshold (0.83 to
       1.10 V) exceeds the 0.94 to 1.09 V flying-node swing, so the pump stalls near 2.0 V.
     - high
     - Each stage's NMOS pair sits in an isolated p-well (isolbox) tied to the stage input, with the
       isolation on the stage output.
     - pump bench with VOUT held at 1.5, 2.15 and 2.4 V at every corner (row pump_current)
   * - R2
     - Flying capacitance sized from the ideal output resistance gives 14 to 17 uA at slow_cold
       against 20.4 uA.
     - high
     - 2.7 pF each, sized from the drive-limited packet. The parasitic ratio is measured by the
       pump bench (swing_ratio).
     - pump bench at slow_cold; regulation_low at slow_cold, 20 uA; wakeup at slow_cold
   * - R3
     - Whole-cycle pulses let a 1 us average sit a whole pulse above the threshold.
     - medium
     - The phase state advances one transition per CLK edge and both states are rest states, so an
       isolated decision moves half a cycle's charge.
     - regulation at fast_hot, 0 uA; stress bench's no-load wake-up peak
   * - R4
     - A divider cut off at its bottom keeps a wrong charge through a short power-down and the
       pump runs on to about 3.4 V.
     - high
     - Cut-off switch at the top, driven from the park switch's level shifter, and both divider
       nodes discharged in power-down.
     - stress bench: pd pulses of 0.5, 2 and 10 us from regulation, with the peak and the time back
       in the window after each
   * - R5
     - Stage-3 flying nodes at VOUT plus a stage step across a substrate-body NMOS junction.
     - high
     - R1's isolated p-wells.
     - stress bench, every terminal pair with bulk, at every corner
   * - R6
     - Divider current at fast_hot with 8 MOhm reaches 0.487 uA against 0.5 uA.
     - medium
     - 9.5 MOhm at typical and 27 C.
     - divider bench at every corner (row divider_current)
   * - R7
     - The controller's flip-flops at 20 MHz and the comparator take most of the 10 uA standby
       budget.
     - medium
     - The controller's clock is gated off once READY is set. The standby bench reports each
       block's current from its own probe.
     - standby bench
   * - R8
     - Whole-macro transients add up to 25 to 40 minutes of CI on 8 cores.
     - medium
     - Regulation, standby and efficiency start from a settled state and run only as long as their
       figure needs. CPU time is logged per bench.
     - CPU time per bench in the CI log
   * - R9
     - A comparator that resolves in 24 ns passes its row but misses the edge where its decision
       acts.
     - low
     - Design target of 10 ns at 1 mV and slow_cold; the decision must land before the next edge.
     - comparator bench at 1 mV and 50 uV at every corner
   * - S1
     - A decision strobed at the CLK edge cannot see the packet that the same edge launches, so each
       droop draws two packets and the ripple budget doubles.
     - high
     - The strobe rises 10 to 14 ns after each edge, after the packet has reached VOUT, and the
       next edge captures that decision.
     - regulation bench (burst_max, the packets of one droop) and row packet_per_droop
   * - S2
     - Flying nodes forward-bias the switch wells by up to 0.8 V, and the MOS models omit the
       parasitic bipolar transistors.
     - high
     - Not yet fixed. The phase drivers have slow rising edges, which holds the n-well side to
       0.44 V at tt, but the p-well side is set during the non-overlap gap. The bipolar devices are
       not modelled.
     - pump bench (vfwd_mv), listed in signoff/pending
   * - S3
     - Nothing checks that power-down parks VOUT at VDD; the park switch's body diode alone passes
       every row.
     - medium
     - VOUT - VDD is reported after the supply ramp and after entry from regulation, with a
       limit of 20 mV.
     - powerdown bench (vpark_mv) and stress bench (vpark_entry_2_mv), rows park_ramp and
       park_entry
