Self-test clock gate
====================

The plan gated CLK into the self-test with the kit's latch clock gate, sg13g2_lgcp_1, and gave
it 0.2 uA of the 2 uA standby budget. That gate's clock inverters and latch keep switching while
its enable is low, so it draws current from the macro supply on every CLK edge.

We simulated each candidate alone at ff (1.32 V, 85 C), with CLK at 100 MHz through an
sg13g2_buf_2 on a separate supply, the enable tied low and 5 fF on the gated clock. The current
is the average from the macro supply over 100 ns (schematic, a standalone ngspice deck at
reltol=1e-4):

.. list-table::
   :header-rows: 1

   * - Gate
     - Supply current
   * - sg13g2_lgcp_1
     - 1.43 uA
   * - sg13g2_and2_1
     - 0.0095 uA

The latch gate alone would take 72% of the standby limit. We use sg13g2_and2_1. With TEST low
its NAND output stays high whatever CLK does, so nothing inside switches. An AND gate passes a
short pulse when TEST changes while CLK is high, so RST_N must be low whenever TEST changes.
