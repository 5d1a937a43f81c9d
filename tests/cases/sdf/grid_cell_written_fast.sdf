(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "xor_grid_cell")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (VERSION "3.1.0")
 (DIVIDER /)
 (VOLTAGE 1.320::1.320)
 (PROCESS "1.000::1.000")
 (TEMPERATURE -40.000::-40.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "xor_grid_cell")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT a below/A (0.0000::0.0000))
    (INTERCONNECT a above/A (0.0000::0.0000))
    (INTERCONNECT b below/B (0.0000::0.0000))
    (INTERCONNECT b above/B (0.0000::0.0000))
    (INTERCONNECT above/X x_above (0.0000::0.0000))
    (INTERCONNECT below/X x_below (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_xor2_1")
  (INSTANCE above)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.1629::0.1629) (0.1292::0.1292))
    (COND B==1'b1
     (IOPATH A X (0.1483::0.1483) (0.1274::0.1274)))
    (COND B==1'b0
     (IOPATH A X (0.1629::0.1629) (0.1246::0.1246)))
    (IOPATH B X (0.1575::0.1575) (0.1300::0.1300))
    (COND A==1'b1
     (IOPATH B X (0.1424::0.1424) (0.1288::0.1288)))
    (COND A==1'b0
     (IOPATH B X (0.1575::0.1575) (0.1218::0.1218)))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_xor2_1")
  (INSTANCE below)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.1406::0.1406) (0.1166::0.1166))
    (COND B==1'b1
     (IOPATH A X (0.1257::0.1257) (0.1096::0.1096)))
    (COND B==1'b0
     (IOPATH A X (0.1406::0.1406) (0.1148::0.1148)))
    (IOPATH B X (0.1356::0.1356) (0.1153::0.1153))
    (COND A==1'b1
     (IOPATH B X (0.1196::0.1196) (0.1108::0.1108)))
    (COND A==1'b0
     (IOPATH B X (0.1356::0.1356) (0.1120::0.1120)))
   )
  )
 )
)
