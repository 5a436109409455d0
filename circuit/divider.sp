.subckt divider clk_p clk_n i_p i_n q_p q_n ib1 ib2 en vdd vss

* LATCHES
xmaster q_n q_p clk_p clk_n i_p i_n ib1 en vdd vss cml_latch
xslave i_p i_n clk_n clk_p q_p q_n ib2 en vdd vss cml_latch

* WIRES
xwip i_p vss cparasitic c=5f   $ runs between the latches, kept equal on I and Q
xwin i_n vss cparasitic c=5f
xwqp q_p vss cparasitic c=5f
xwqn q_n vss cparasitic c=5f
.ends
