Pad nodes
=========

We strike two cells of the kit's sg13g2_io library: the input pad sg13g2_IOPadIn and the
4 mA output pad sg13g2_IOPadOut4mA. Each bench is a SPICE deck template in templates/
(pad_in.sp and pad_out.sp) around the kit's own netlist, with the thick-oxide MOS, diode and
resistor corners of the kit.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS (lv and hv)
     - Diodes
     - Resistors
     - VDD
     - IOVDD
     - Temperature
   * - typ
     - mos_tt
     - dio_tt
     - res_typ
     - 1.20 V
     - 3.3 V
     - 25 °C
   * - slow
     - mos_ss
     - dio_ss
     - res_wcs
     - 1.08 V
     - 3.0 V
     - 125 °C
   * - fast
     - mos_ff
     - dio_ff
     - res_bcs
     - 1.32 V
     - 3.6 V
     - −40 °C

The input pad is held at its level through 50 Ω and p2c drives four inv_1. The output pad's
c2p comes from an inv_1 whose input is held, and the pad drives 1 pF. The secondary
protection's rppd resistor has its substrate terminal on ``sub!``, which the decks make global
and tie to ground; left floating, it made the operating point singular.

Every deck reads back, before the strike, both supplies, the temperature, and the rest levels
of the judged output and of the struck node. A rest level more than 5% of its rail off that
rail fails the run, and so does a judging threshold that is not half of the judged output's own
rail (VDD for p2c, IOVDD for the output pad). The planted fault
``tests/faults/pad_threshold_from_vdd.patch`` judges the output pad against half of VDD, and
signoff's fault check holds that the read-back catches it.

Struck nodes
------------

The candidates are listed in tripscreen/qcrit/data/pad_nodes.csv. The state is the pad level
for the input pad and the c2p level for the output pad.

.. list-table::
   :header-rows: 1

   * - Pad
     - Node (flattened net)
     - State
     - Strike
     - Judged output
   * - sg13g2_IOPadIn
     - padres_n (xpad.xleveldown.padres_n)
     - 0 and 1
     - pulled toward the rail it does not rest at
     - p2c across half of VDD
   * - sg13g2_IOPadIn
     - p2c
     - 0 and 1
     - as above
     - p2c across half of VDD
   * - sg13g2_IOPadOut4mA
     - ngate (xpad.ngate)
     - 1
     - pulled up
     - pad across half of IOVDD
   * - sg13g2_IOPadOut4mA
     - lvld_n of the ngate shifter (xpad.xgatelu.xngate_levelup.lvld_n)
     - 1
     - pulled down
     - pad across half of IOVDD

A subcircuit port has no node of its own once ngspice flattens the netlist: a source on
``xpad.xgatelu.xngate_levelup.o`` makes a new, unconnected node, and the pad does not move. So
``python -m tripscreen.qcrit.pads cells`` checks every net of the table against the netlist and
fails on a port or a missing node.

Probe and the run-time netlist
------------------------------

Before any search, ``python -m tripscreen.qcrit.pads probe`` runs one edge with no strike and
one strike at 4096 fC per pad and corner, with the kit's netlist and with our run-time copy,
each with a time-out of 120 s. With the kit's netlist most edges and every output-pad strike
stall or stop. The times below come from the probe of ``make pads-report`` at a25b8fb, four
workers sharing the machine with other runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pad
     - Edge, run-time copy
     - Edge, kit
     - Strike, run-time copy
     - Strike, kit
   * - typ
     - sg13g2_IOPadIn
     - 2.46 s
     - timed out
     - 1.82 s
     - 1.49 s
   * - typ
     - sg13g2_IOPadOut4mA
     - 5.35 s
     - stopped at 4.24 s
     - 4.17 s
     - timed out
   * - slow
     - sg13g2_IOPadIn
     - 3.41 s
     - timed out
     - 2.40 s
     - 2.08 s
   * - slow
     - sg13g2_IOPadOut4mA
     - 5.47 s
     - timed out
     - 6.24 s
     - timed out
   * - fast
     - sg13g2_IOPadIn
     - 1.79 s
     - 2.82 s
     - 1.44 s
     - 1.35 s
   * - fast
     - sg13g2_IOPadOut4mA
     - 5.13 s
     - stopped at 4.58 s
     - 5.31 s
     - stopped at 3.99 s

The cause was found with hand decks of each pad and of one diode alone, run on this machine
and not kept in the repository. It is the kit's dantenna diode. From its fit values (bv=11.64, ibv=3.458e-7, nbv=48.9)
ngspice 45 derives a negative breakdown voltage for the diode's area part, so the model enters
its breakdown branch at about 78 mV of reverse bias, where its current steps from about 0.08 pA
to 35 pA within 0.1 mV and its stored charge (a transit time of 0.7 µs) jumps with it. A
junction that crosses that point stalls at femtosecond steps or stops with "Timestep too
small". One such diode alone, driven by a 1 ns ramp, took 164,684 time points. The dpantenna
diodes run normally, and ``method=gear`` or ``cshunt`` do not help.

The run-time copy, build/pads/pad_cells.sp, therefore leaves out the four dantenna instances
that the pad edges and strikes cross, each with its reason written beside the commented line.
The kit file is not touched.

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Instance
     - What it breaks in the kit's netlist
   * - sg13g2_SecondaryProtection
     - XDN
     - the input pad's rising edge stalls, its falling edge stops
   * - sg13g2_Clamp_N2N2D
     - XDGATE
     - the output pad's edges and its ngate strike
   * - sg13g2_DCNDiode
     - Xdcdiode[0] and Xdcdiode[1]
     - a falling pad on both pads stops (leaving out one of the pair is not enough)

The four instances were found by leaving out one at a time in the hand decks. A copy of the
diode with its transit time set to 0 also ran every edge there, within 0.5 ps of the kit where
the kit runs, but it would put a model card of our own into the benches, so we leave the
instances out instead.

Where both versions run, they agree on the strikes. The input pad's strike at 4096 fC on
padres_n reaches the same p2c extreme with both netlists, within 0.1 mV at every corner
(reports/qcrit_pads.md, Probe). Edges move more, because the pad loses the DCN diodes'
capacitance: in the hand decks, the input pad's falling edge at typ crossed 20.8 ps
earlier and the output pad's rising edge at typ 17.7 ps earlier. The strikes
hold their pad level, so this does not reach the Qcrit values.

Strike map
----------

``python -m tripscreen.qcrit.pads map`` strikes every candidate at 4096 fC, the ceiling of the
search, with both pulse shapes, at each corner. Only the nodes and states that upset there are
searched; the others end as "no upset" with the extreme their judged output reached. Every
input-pad node upsets. No output-pad node does: with ngate pulled up the NMOS driver fights the
PMOS driver that is still on, and the pad falls only to about 1.95 V at typ against the
1.65 V threshold, because the strike is over before the pad, with its 1 pF, can follow the
driver. The map at typ, from the same run, with the double-exponential and square-root
pulses:

.. list-table::
   :header-rows: 1

   * - Pad
     - Node
     - State
     - Extreme (double / sqrt)
     - Threshold
     - Upset
   * - sg13g2_IOPadIn
     - padres_n
     - 0
     - 1.256 V / 1.283 V
     - 0.60 V
     - yes
   * - sg13g2_IOPadIn
     - padres_n
     - 1
     - −0.067 V / −0.084 V
     - 0.60 V
     - yes
   * - sg13g2_IOPadIn
     - p2c
     - 0
     - 2.957 V / 3.057 V
     - 0.60 V
     - yes
   * - sg13g2_IOPadIn
     - p2c
     - 1
     - −1.801 V / −1.908 V
     - 0.60 V
     - yes
   * - sg13g2_IOPadOut4mA
     - ngate
     - 1
     - 1.952 V / 2.130 V
     - 1.65 V
     - no
   * - sg13g2_IOPadOut4mA
     - lvld_n
     - 1
     - 2.003 V / 2.057 V
     - 1.65 V
     - no

reports/qcrit_pads.md gives the map at every corner.

A strike toward the rail that a node already rests at can still upset at a large charge. With
the pad at 0, padres_n pulled up past VDD moved p2c to half of VDD at 2148 fC at typ, through
the core inverter's gate-to-drain capacitance. This case is not in the node table.

Qcrit and replay
----------------

Each node, state and shape that upsets is searched by the same search as the logic paths
(from 1 fC, doubling to a bracket, then bisection to 0.1 fC), each run a fresh deck, and every
value is replayed 0.2 fC below and above in fresh decks. The signoff configuration
signoff/trip-screen-io.toml runs the same replays as its pad_replay bench with signoff's
header, whose thick-oxide, diode and resistor corners and vddio parameter match the table
above. CI runs padres_n at both pad levels and the output pad's ngate with the
double-exponential pulse at each corner; ``make study`` runs every node and both shapes.

Screen
------

``python -m tripscreen.qcrit.nodescreen run --node pad`` runs the folded Plackett-Burman screen
of padres_n at typ. tripscreen/qcrit/data/screen_columns_pad.csv maps the columns onto the
thick-oxide pair that drives padres_n (length, width, Wp/Wn, diffusion and threshold shift),
both supplies with the pad's held level, temperature, the four inv_1 on p2c, the strike, and
the struck transistor, which sets the pad's level (NMOS with the pad at 0, PMOS with the pad
at 1). Each trial runs a copy of the pad netlist above with sg13g2_inv_1 written in, so that
the trial can scale the loads. Columns G, H and O stay empty. reports/screen_pads_hbt.md
gives the map and the effects. The output pad is not screened, as the plan gives.
