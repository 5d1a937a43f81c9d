CML buffer chain
================

design/cml_chain.sp is a chain of three current-mode logic buffers built from the kit's
npn13G2 and rppd, for strikes on HBT collectors. Each stage is a differential pair with rppd
loads and an npn13G2 tail, and every tail mirrors one reference transistor fed with 0.6 mA.
Each stage drives the next stage and one more stage input, and the last stage drives two such
inputs, so every output sees two pairs of bases. The extra stages are full stages whose outputs
are left open.

Sizing
------

.. list-table::
   :header-rows: 1

   * - Device
     - Instance
     - Value
     - Why
   * - Pair transistors
     - xq_inp, xq_inn in each cml_stage
     - npn13G2, Nx=1 (le 0.96 µm)
     - 0.6 mA is a quarter of the card's ikf at Nx=1
   * - Load resistors
     - xr_outp, xr_outn in each cml_stage
     - rppd, w 1 µm, l 1.67 µm
     - about 500 Ω at res_typ, so 0.6 mA gives 300 mV of swing
   * - Tail transistor
     - xq_tail in each cml_stage
     - npn13G2, Nx=1, base on bias
     - mirrors the reference one to one
   * - Reference transistor
     - xq_ref in cml_chain
     - npn13G2, Nx=1, diode-connected
     - sets bias
   * - Reference current
     - iref in cml_chain
     - 0.6 mA from vcc into bias
     - the tail current
   * - Stages
     - xs1, xs2, xs3, and xd1 to xd4 as loads
     - seven cml_stage instances
     - fanout two at every output
   * - End load
     - cendp, cendn in the strike deck (templates/hbt_strike.sp)
     - 10 fF on each output of the last stage
     - as the logic paths' end load; column H of the screen scales it

The supply is 2.0 V at typ, 1.8 V at slow and 2.2 V at fast. It is kept low because a tail
collector sits one VBE below the high input, which is the supply: from 2.5 V the tail's VCE
would pass the model card's vce_max of 1.6 V. The first stage's inputs are held at the supply
and 300 mV below it, as a stage output would hold them.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - HBT
     - Resistors
     - Supply
     - Temperature
   * - typ
     - mos_tt
     - hbt_typ
     - res_typ
     - 2.0 V
     - 25 °C
   * - slow
     - mos_ss
     - hbt_wcs
     - res_wcs
     - 1.8 V
     - 125 °C
   * - fast
     - mos_ff
     - hbt_bcs
     - res_bcs
     - 2.2 V
     - −40 °C

The resistor corner follows the HBT one, as the plan's HBT section pairs them.

Operating point
---------------

From ``python -m tripscreen.qcrit.hbt op`` at each corner (``make hbt-report``; every one of the
22 transistors is listed in reports/qcrit_hbt.md), with the first stage holding q_inp's
collector high. Transistors of one role in the seven stages agree within a few millivolts, so
the first stage and the reference stand for them here.

.. list-table::
   :header-rows: 1

   * - Transistor
     - typ VCE / VBE / IC
     - slow VCE / VBE / IC
     - fast VCE / VBE / IC
   * - xq_ref
     - 0.854 V / 0.837 V / 0.593 mA
     - 0.782 V / 0.763 V / 0.580 mA
     - 0.895 V / 0.881 V / 0.598 mA
   * - xs1.xq_inp (off, collector high)
     - 0.856 V / 0.557 V / 0.000 mA
     - 0.782 V / 0.485 V / 0.000 mA
     - 0.899 V / 0.599 V / 0.000 mA
   * - xs1.xq_inn (on)
     - 0.550 V / 0.840 V / 0.615 mA
     - 0.463 V / 0.765 V / 0.590 mA
     - 0.606 V / 0.885 V / 0.643 mA
   * - xs1.xq_tail
     - 1.143 V / 0.836 V / 0.616 mA
     - 1.015 V / 0.763 V / 0.593 mA
     - 1.301 V / 0.881 V / 0.643 mA

The largest VCE is a tail's: 1.30 V at fast, under the 1.6 V of the card. The transistor that is
off has a VCE of 0.78 V to 0.90 V, and the one that is on 0.46 V to 0.61 V, so every transistor
stays above 0.3 V. With one collector of each pair high, the chain at rest is in one of two
mirrored states, and the other state gives the same figures with the pair's roles exchanged.

Strike and checks
-----------------

The strike current flows from the struck collector to the substrate node, which the chain ties
to ground through a 0 V sense source that also measures the charge. The struck collectors are
the first stage's two, each with its collector high. Qcrit is the least charge that changes the
sign of the last stage's differential output. Before every strike the deck reads back the VCE
of every npn13G2 (above 0.3 V and at most 1.6 V), the swing of every stage (within 20% of
300 mV), the sign of the last stage and the struck collector's level against its partner, and
any miss fails the run.

Current pushed into the struck collector instead, from the substrate, also upsets the chain:
a search with tests/faults/strike_into_collector.patch applied, run here once as
``python -m tripscreen.qcrit.hbt qcrit --corner typ --collector q_inp --shape double``, ended at
272.6 fC against 50.0 fC the right way round (at 8cef235, with the end load), 5.45 times the
charge. So the planted fault that reverses the strike is caught by the replay bench, whose
charges 0.2 fC around the true Qcrit then no longer change the sign, as the plan's HBT section
expects.

Screen
------

``python -m tripscreen.qcrit.nodescreen run --node hbt`` runs the folded Plackett-Burman screen
of q_inp's collector at typ; tripscreen/qcrit/data/screen_columns_hbt.csv maps the columns onto
the chain (emitter count, load resistance, supply, tail current and end load) and names
the empty ones with their reasons. reports/screen_pads_hbt.md gives the map, the runs behind
it (le and the load lengths) and the effects.

Column C moves the load resistance by 10%, which a 10% change of drawn length does not do,
because the two heads of an rppd (rzspec / w, 35 Ω each at 1 µm) do not scale with its length.
Every screen run therefore starts by solving for the lengths. An rppd of the load's width, with
0.3 V across it at the screen's corner, is run at 0.9, 1 and 1.1 times 1.67 µm, and the line
through the outer two points gives the lengths for 0.9 and 1.1 times the resistance at 1.67 µm.
A second run at those lengths must read within 0.05% of its target, or the screen stops. The
figures at typ below come from ``make node-screens-report`` at e999a69, the run of
reports/screen_pads_hbt.md.

.. list-table::
   :header-rows: 1

   * - Drawn length
     - r_dc at 0.3 V
     - Against 1.67 µm
   * - 1.5030 µm (0.9 times)
     - 456.16 Ω
     - −8.6%
   * - 1.6700 µm
     - 499.05 Ω
     -
   * - 1.8370 µm (1.1 times)
     - 541.94 Ω
     - +8.6%
   * - 1.4757 µm (column C low)
     - 449.15 Ω
     - −10.000%
   * - 1.8643 µm (column C high)
     - 548.96 Ω
     - +10.000%

Every trial run reads back each load's length and its zero-bias body resistance (r0 of the
kit's r3_cmc model), and a value that differs fails the run. We do not read back r_dc there,
because after a transient it holds the load's own last bias and the trial's temperature rather
than the 0.3 V figure above.

At the fast corner's 2.2 V, and in screen trials with the supply or the temperature column
high, the kit's rppd model (r3_cmc) prints "WARNING: V(i2,c) voltage is greater than specified
by vmax" for some load resistors, whose substrate terminal is at ground. The runs finish and
their values are kept. reports/screen_pads_hbt.md counts the replay logs that hold a warning.
