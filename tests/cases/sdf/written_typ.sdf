(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "screen_top")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (VERSION "3.1.0")
 (DIVIDER /)
 (VOLTAGE 1.200::1.200)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "screen_top")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT inv_in _09_/A (0.0000::0.0000))
    (INTERCONNECT nn_in _22_/A (0.0000::0.0000))
    (INTERCONNECT nn_side1 _22_/B (0.0000::0.0000))
    (INTERCONNECT nn_side2 _23_/B (0.0000::0.0000))
    (INTERCONNECT nn_side3 _24_/B (0.0000::0.0000))
    (INTERCONNECT xor_in _32_/A (0.0000::0.0000))
    (INTERCONNECT xor_side1 _32_/B (0.0000::0.0000))
    (INTERCONNECT xor_side2 _33_/B (0.0000::0.0000))
    (INTERCONNECT _09_/Y _00_/A (0.0000::0.0000))
    (INTERCONNECT _09_/Y _01_/A (0.0000::0.0000))
    (INTERCONNECT _09_/Y _02_/A (0.0000::0.0000))
    (INTERCONNECT _09_/Y _10_/A (0.0000::0.0000))
    (INTERCONNECT _10_/Y _03_/A (0.0000::0.0000))
    (INTERCONNECT _10_/Y _04_/A (0.0000::0.0000))
    (INTERCONNECT _10_/Y _05_/A (0.0000::0.0000))
    (INTERCONNECT _10_/Y _11_/A (0.0000::0.0000))
    (INTERCONNECT _11_/Y _06_/A (0.0000::0.0000))
    (INTERCONNECT _11_/Y _07_/A (0.0000::0.0000))
    (INTERCONNECT _11_/Y _08_/A (0.0000::0.0000))
    (INTERCONNECT _11_/Y _12_/A (0.0000::0.0000))
    (INTERCONNECT _12_/Y inv_out (0.0000::0.0000))
    (INTERCONNECT _22_/Y _13_/A (0.0000::0.0000))
    (INTERCONNECT _22_/Y _14_/A (0.0000::0.0000))
    (INTERCONNECT _22_/Y _15_/A (0.0000::0.0000))
    (INTERCONNECT _22_/Y _23_/A (0.0000::0.0000))
    (INTERCONNECT _23_/Y _16_/A (0.0000::0.0000))
    (INTERCONNECT _23_/Y _17_/A (0.0000::0.0000))
    (INTERCONNECT _23_/Y _18_/A (0.0000::0.0000))
    (INTERCONNECT _23_/Y _24_/A (0.0000::0.0000))
    (INTERCONNECT _24_/Y _19_/A (0.0000::0.0000))
    (INTERCONNECT _24_/Y _20_/A (0.0000::0.0000))
    (INTERCONNECT _24_/Y _21_/A (0.0000::0.0000))
    (INTERCONNECT _24_/Y _25_/A (0.0000::0.0000))
    (INTERCONNECT _25_/Y nn_out (0.0000::0.0000))
    (INTERCONNECT _32_/X _26_/A (0.0000::0.0000))
    (INTERCONNECT _32_/X _27_/A (0.0000::0.0000))
    (INTERCONNECT _32_/X _28_/A (0.0000::0.0000))
    (INTERCONNECT _32_/X _33_/A (0.0000::0.0000))
    (INTERCONNECT _33_/X _29_/A (0.0000::0.0000))
    (INTERCONNECT _33_/X _30_/A (0.0000::0.0000))
    (INTERCONNECT _33_/X _31_/A (0.0000::0.0000))
    (INTERCONNECT _33_/X _34_/A (0.0000::0.0000))
    (INTERCONNECT _34_/Y xor_out (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _00_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0294::0.0294) (0.0314::0.0314))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _01_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0294::0.0294) (0.0314::0.0314))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _02_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0294::0.0294) (0.0314::0.0314))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _03_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0281::0.0281) (0.0294::0.0294))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _04_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0281::0.0281) (0.0294::0.0294))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _05_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0281::0.0281) (0.0294::0.0294))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _06_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0277::0.0277) (0.0291::0.0291))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _07_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0277::0.0277) (0.0291::0.0291))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _08_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0277::0.0277) (0.0291::0.0291))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _09_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0941::0.0941) (0.0870::0.0870))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _10_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0714::0.0714) (0.0715::0.0715))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _11_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0666::0.0666) (0.0652::0.0652))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _12_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0626::0.0626) (0.0629::0.0629))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _13_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0320::0.0322) (0.0317::0.0320))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _14_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0320::0.0322) (0.0317::0.0320))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _15_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0320::0.0322) (0.0317::0.0320))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _16_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0290::0.0294) (0.0347::0.0351))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _17_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0290::0.0294) (0.0347::0.0351))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _18_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0290::0.0294) (0.0347::0.0351))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _19_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0320::0.0324) (0.0299::0.0320))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _20_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0320::0.0324) (0.0299::0.0320))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _21_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0320::0.0324) (0.0299::0.0320))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_nand2_1")
  (INSTANCE _22_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0974::0.0974) (0.1136::0.1136))
    (IOPATH B Y (0.1025::0.1025) (0.1166::0.1166))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_nor2_1")
  (INSTANCE _23_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.1319::0.1337) (0.0786::0.0802))
    (IOPATH B Y (0.1359::0.1359) (0.0898::0.0898))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_nand2_1")
  (INSTANCE _24_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0726::0.0743) (0.1201::0.1222))
    (IOPATH B Y (0.1025::0.1025) (0.1169::0.1169))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _25_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0809::0.0852) (0.0653::0.0726))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _26_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0299::0.0330) (0.0362::0.0370))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _27_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0299::0.0330) (0.0362::0.0370))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _28_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0299::0.0330) (0.0362::0.0370))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _29_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0289::0.0327) (0.0348::0.0356))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _30_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0289::0.0327) (0.0348::0.0356))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _31_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0289::0.0327) (0.0348::0.0356))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_xor2_1")
  (INSTANCE _32_)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.1887::0.1887) (0.1611::0.1611))
    (COND B==1'b1
     (IOPATH A X (0.1705::0.1705) (0.1370::0.1370)))
    (COND B==1'b0
     (IOPATH A X (0.1887::0.1887) (0.1611::0.1611)))
    (IOPATH B X (0.1846::0.1846) (0.1534::0.1534))
    (COND A==1'b1
     (IOPATH B X (0.1614::0.1614) (0.1347::0.1347)))
    (COND A==1'b0
     (IOPATH B X (0.1846::0.1846) (0.1534::0.1534)))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_xor2_1")
  (INSTANCE _33_)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.1545::0.1763) (0.1657::0.1691))
    (COND B==1'b1
     (IOPATH A X (0.1389::0.1580) (0.1414::0.1459)))
    (COND B==1'b0
     (IOPATH A X (0.1879::0.1919) (0.1381::0.1560)))
    (IOPATH B X (0.1715::0.1715) (0.1476::0.1476))
    (COND A==1'b1
     (IOPATH B X (0.1480::0.1480) (0.1249::0.1249)))
    (COND A==1'b0
     (IOPATH B X (0.1715::0.1715) (0.1476::0.1476)))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _34_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0668::0.0889) (0.0911::0.0956))
   )
  )
 )
)
