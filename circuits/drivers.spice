.subckt drivers lo0 lo45 lo90 lo135 ch hold range lo0o lo0b lo45o lo45b lo90o lo90b lo135o lo135b cho chb holdo holdb rng rngb vdd vss

* BREAK-BEFORE-MAKE PAIRS
* The true output needs the input and its 1.6 ns delayed copy both high, the
* complement needs both low, so either output rises only after the delay.

* LO0
xlo0_delay1 lo0_d1 lo0 vdd vss sg13g2_dlygate4sd3_1 $ four 0.4 ns cells set the gap
xlo0_delay2 lo0_d2 lo0_d1 vdd vss sg13g2_dlygate4sd3_1
xlo0_delay3 lo0_d3 lo0_d2 vdd vss sg13g2_dlygate4sd3_1
xlo0_delay4 lo0_d4 lo0_d3 vdd vss sg13g2_dlygate4sd3_1
clo0_wire lo0_d4 vss 2f $ wire estimate
xlo0_nand lo0_n lo0 lo0_d4 vdd vss sg13g2_nand2_1
xlo0_nor lo0_c lo0 lo0_d4 vdd vss sg13g2_nor2_1
xlo0_true lo0o lo0_n vdd vss sg13g2_inv_1 $ 0.3 ns edge into 12 gates and 30 fF
xlo0_comp lo0b lo0_c vdd vss sg13g2_buf_1 $ same output stage as the inverter

* LO45
xlo45_delay1 lo45_d1 lo45 vdd vss sg13g2_dlygate4sd3_1
xlo45_delay2 lo45_d2 lo45_d1 vdd vss sg13g2_dlygate4sd3_1
xlo45_delay3 lo45_d3 lo45_d2 vdd vss sg13g2_dlygate4sd3_1
xlo45_delay4 lo45_d4 lo45_d3 vdd vss sg13g2_dlygate4sd3_1
clo45_wire lo45_d4 vss 2f $ wire estimate
xlo45_nand lo45_n lo45 lo45_d4 vdd vss sg13g2_nand2_1
xlo45_nor lo45_c lo45 lo45_d4 vdd vss sg13g2_nor2_1
xlo45_true lo45o lo45_n vdd vss sg13g2_inv_1
xlo45_comp lo45b lo45_c vdd vss sg13g2_buf_1

* LO90
xlo90_delay1 lo90_d1 lo90 vdd vss sg13g2_dlygate4sd3_1
xlo90_delay2 lo90_d2 lo90_d1 vdd vss sg13g2_dlygate4sd3_1
xlo90_delay3 lo90_d3 lo90_d2 vdd vss sg13g2_dlygate4sd3_1
xlo90_delay4 lo90_d4 lo90_d3 vdd vss sg13g2_dlygate4sd3_1
clo90_wire lo90_d4 vss 2f $ wire estimate
xlo90_nand lo90_n lo90 lo90_d4 vdd vss sg13g2_nand2_1
xlo90_nor lo90_c lo90 lo90_d4 vdd vss sg13g2_nor2_1
xlo90_true lo90o lo90_n vdd vss sg13g2_inv_1
xlo90_comp lo90b lo90_c vdd vss sg13g2_buf_1

* LO135
xlo135_delay1 lo135_d1 lo135 vdd vss sg13g2_dlygate4sd3_1
xlo135_delay2 lo135_d2 lo135_d1 vdd vss sg13g2_dlygate4sd3_1
xlo135_delay3 lo135_d3 lo135_d2 vdd vss sg13g2_dlygate4sd3_1
xlo135_delay4 lo135_d4 lo135_d3 vdd vss sg13g2_dlygate4sd3_1
clo135_wire lo135_d4 vss 2f $ wire estimate
xlo135_nand lo135_n lo135 lo135_d4 vdd vss sg13g2_nand2_1
xlo135_nor lo135_c lo135 lo135_d4 vdd vss sg13g2_nor2_1
xlo135_true lo135o lo135_n vdd vss sg13g2_inv_1
xlo135_comp lo135b lo135_c vdd vss sg13g2_buf_1

* CH
xch_delay1 ch_d1 ch vdd vss sg13g2_dlygate4sd3_1
xch_delay2 ch_d2 ch_d1 vdd vss sg13g2_dlygate4sd3_1
xch_delay3 ch_d3 ch_d2 vdd vss sg13g2_dlygate4sd3_1
xch_delay4 ch_d4 ch_d3 vdd vss sg13g2_dlygate4sd3_1
cch_wire ch_d4 vss 2f $ wire estimate
xch_nand ch_n ch ch_d4 vdd vss sg13g2_nand2_1
xch_nor ch_c ch ch_d4 vdd vss sg13g2_nor2_1
xch_true cho ch_n vdd vss sg13g2_inv_1
xch_comp chb ch_c vdd vss sg13g2_buf_1

* HOLD AND RANGE
xhold_true holdo hold vdd vss sg13g2_buf_1
xhold_comp holdb hold vdd vss sg13g2_inv_1
xrange_true rng range vdd vss sg13g2_buf_1
xrange_comp rngb range vdd vss sg13g2_inv_1

.ends drivers
