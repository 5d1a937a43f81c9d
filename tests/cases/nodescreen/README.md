Column maps of the pad node with one fault each, written from
tripscreen/qcrit/data/screen_columns_pad.csv by changing one row:

- pad_no_device.csv: column A names Xn_nosuch, which sg13g2_LevelDown does not have
- pad_no_parameter.csv: column B sets nx (an npn13G2 parameter) on the MOS pair
- pad_not_placed.csv: column A names a device of sg13g2_LevelUpInv, which the input pad's bench does not place
- pad_unset_source.csv: column E names vvss, on which the bench sets no level
- pad_wrong_drain.csv: column N names the core inverter, whose diffusions are not on padres_n

ngspice output of templates/rppd_r.sp for a made-up rppd whose r_dc is 70 ohm plus 256 ohm per
um of length (r0 is the 256 ohm/um part), at 1.503, 1.67 and 1.837 um:

- rppd_fit.txt: the three lengths, printed as ngspice prints them
- rppd_solved_within.txt: the solved lengths, with r_low 0.049% above 0.9 times r_base
- rppd_solved_past.txt: the solved lengths, with r_low 0.051% below 0.9 times r_base
- rppd_missing.txt: r_high is not printed
- rppd_garbled.txt: r_high is printed as -nan
