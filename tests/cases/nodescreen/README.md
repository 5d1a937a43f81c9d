Column maps of the pad node with one fault each, written from
tripscreen/qcrit/data/screen_columns_pad.csv by changing one row:

- pad_no_device.csv: column A names Xn_nosuch, which sg13g2_LevelDown does not have
- pad_no_parameter.csv: column B sets nx (an npn13G2 parameter) on the MOS pair
- pad_not_placed.csv: column A names a device of sg13g2_LevelUpInv, which the input pad's bench does not place
- pad_unset_source.csv: column E names vvss, on which the bench sets no level
- pad_wrong_drain.csv: column N names the core inverter, whose diffusions are not on padres_n
