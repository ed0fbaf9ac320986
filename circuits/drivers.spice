.subckt drivers lo0 lo45 lo90 lo135 ch hold range track1 track2 share dump lo0o lo0b lo45o lo45b lo90o lo90b lo135o lo135b cho chb holdo holdb rng rngb
+ track1o track1b track2o track2b shareo shareb dumpo dumpb vdd vss

* BREAK-BEFORE-MAKE PAIRS
* Each output NOR takes the input and a copy delayed by one RC and squared by an
* inverter, so it rises only after the delay and falls with the input. The delay
* is a single slow ramp rather than a gate chain to keep the transient cheap.
* The rising-edge RC hangs straight on the input pin, whose driver is far
* stronger than the 18 kOhm resistor, to save an inverter.

* LO0
xlo0_inv lo0_n lo0 vdd vss sg13g2_inv_1 $ smallest, drives one gate and one resistor
clo0_wire lo0_n vss 2f $ wire estimate
xlo0_rise_r lo0 lo0_rise_rc vss rppd w=0.5u l=34u $ about 18 kOhm, rppd for its small tempco
xlo0_rise_c lo0_rise_rc vss cap_cmim w=8.2u l=8.2u $ about 100 fF, centres the gap in its tt window
xlo0_rise_sq lo0_rise_late lo0_rise_rc vdd vss sg13g2_inv_1 $ squares the ramp, light load keeps it fast
xlo0_fall_r lo0_n lo0_fall_rc vss rppd w=0.5u l=34u $ same RC as the rising side
xlo0_fall_c lo0_fall_rc vss cap_cmim w=8.2u l=8.2u
xlo0_fall_sq lo0_fall_late lo0_fall_rc vdd vss sg13g2_inv_1
xlo0_true lo0o lo0_n lo0_rise_late vdd vss sg13g2_nor2_2 $ x2 so the series PMOS rise stays under 0.5 ns
xlo0_comp lo0b lo0 lo0_fall_late vdd vss sg13g2_nor2_2 $ same output stage as the true side

* LO45 (as LO0)
xlo45_inv lo45_n lo45 vdd vss sg13g2_inv_1
clo45_wire lo45_n vss 2f $ wire estimate
xlo45_rise_r lo45 lo45_rise_rc vss rppd w=0.5u l=34u
xlo45_rise_c lo45_rise_rc vss cap_cmim w=8.2u l=8.2u
xlo45_rise_sq lo45_rise_late lo45_rise_rc vdd vss sg13g2_inv_1
xlo45_fall_r lo45_n lo45_fall_rc vss rppd w=0.5u l=34u
xlo45_fall_c lo45_fall_rc vss cap_cmim w=8.2u l=8.2u
xlo45_fall_sq lo45_fall_late lo45_fall_rc vdd vss sg13g2_inv_1
xlo45_true lo45o lo45_n lo45_rise_late vdd vss sg13g2_nor2_2
xlo45_comp lo45b lo45 lo45_fall_late vdd vss sg13g2_nor2_2

* LO90 (as LO0)
xlo90_inv lo90_n lo90 vdd vss sg13g2_inv_1
clo90_wire lo90_n vss 2f $ wire estimate
xlo90_rise_r lo90 lo90_rise_rc vss rppd w=0.5u l=34u
xlo90_rise_c lo90_rise_rc vss cap_cmim w=8.2u l=8.2u
xlo90_rise_sq lo90_rise_late lo90_rise_rc vdd vss sg13g2_inv_1
xlo90_fall_r lo90_n lo90_fall_rc vss rppd w=0.5u l=34u
xlo90_fall_c lo90_fall_rc vss cap_cmim w=8.2u l=8.2u
xlo90_fall_sq lo90_fall_late lo90_fall_rc vdd vss sg13g2_inv_1
xlo90_true lo90o lo90_n lo90_rise_late vdd vss sg13g2_nor2_2
xlo90_comp lo90b lo90 lo90_fall_late vdd vss sg13g2_nor2_2

* LO135 (as LO0)
xlo135_inv lo135_n lo135 vdd vss sg13g2_inv_1
clo135_wire lo135_n vss 2f $ wire estimate
xlo135_rise_r lo135 lo135_rise_rc vss rppd w=0.5u l=34u
xlo135_rise_c lo135_rise_rc vss cap_cmim w=8.2u l=8.2u
xlo135_rise_sq lo135_rise_late lo135_rise_rc vdd vss sg13g2_inv_1
xlo135_fall_r lo135_n lo135_fall_rc vss rppd w=0.5u l=34u
xlo135_fall_c lo135_fall_rc vss cap_cmim w=8.2u l=8.2u
xlo135_fall_sq lo135_fall_late lo135_fall_rc vdd vss sg13g2_inv_1
xlo135_true lo135o lo135_n lo135_rise_late vdd vss sg13g2_nor2_2
xlo135_comp lo135b lo135 lo135_fall_late vdd vss sg13g2_nor2_2

* CH (as LO0)
xch_inv ch_n ch vdd vss sg13g2_inv_1
cch_wire ch_n vss 2f $ wire estimate
xch_rise_r ch ch_rise_rc vss rppd w=0.5u l=34u
xch_rise_c ch_rise_rc vss cap_cmim w=8.2u l=8.2u
xch_rise_sq ch_rise_late ch_rise_rc vdd vss sg13g2_inv_1
xch_fall_r ch_n ch_fall_rc vss rppd w=0.5u l=34u
xch_fall_c ch_fall_rc vss cap_cmim w=8.2u l=8.2u
xch_fall_sq ch_fall_late ch_fall_rc vdd vss sg13g2_inv_1
xch_true cho ch_n ch_rise_late vdd vss sg13g2_nor2_2
xch_comp chb ch ch_fall_late vdd vss sg13g2_nor2_2

* HOLD AND RANGE
* No gap is needed, so the true output is the complement inverted once more.
xhold_comp holdb hold vdd vss sg13g2_inv_1 $ smallest stage that gives sub-0.5 ns edges into the switch load
xhold_true holdo holdb vdd vss sg13g2_inv_1
xrange_comp rngb range vdd vss sg13g2_inv_1
xrange_true rng rngb vdd vss sg13g2_inv_1

* SERVO SAMPLER
* The track windows are 45 deg away from every other window, and the servo
* times their ends itself. Share starts on the edge that ends track2 and dump
* on the edge that ends share, so both rise late and fall at once. Share waits
* about 6 ns, until the servo has closed C2's bottom plate again.
* Their complements are the delayed true outputs inverted, because each
* drives a transmission gate whose PMOS must not open ahead of its NMOS.
xtrack1_comp track1b track1 vdd vss sg13g2_inv_1
xtrack1_true track1o track1b vdd vss sg13g2_inv_1
xtrack2_comp track2b track2 vdd vss sg13g2_inv_1
xtrack2_true track2o track2b vdd vss sg13g2_inv_1

xshare_inv share_n share vdd vss sg13g2_inv_1
xshare_rise_r share share_rise_rc vss rppd w=0.5u l=34u $ as the LO gaps
xshare_rise_c share_rise_rc vss cap_cmim w=16.4u l=16.4u $ 400 fF
xshare_rise_sq share_rise_late share_rise_rc vdd vss sg13g2_inv_1
xshare_true shareo share_n share_rise_late vdd vss sg13g2_nor2_1
xshare_comp shareb shareo vdd vss sg13g2_inv_1

xdump_inv dump_n dump vdd vss sg13g2_inv_1
xdump_rise_r dump dump_rise_rc vss rppd w=0.5u l=34u
xdump_rise_c dump_rise_rc vss cap_cmim w=8.2u l=8.2u
xdump_rise_sq dump_rise_late dump_rise_rc vdd vss sg13g2_inv_1
xdump_true dumpo dump_n dump_rise_late vdd vss sg13g2_nor2_1
xdump_comp dumpb dumpo vdd vss sg13g2_inv_1

.ends drivers
