* trip-screen CML buffer chain: three npn13G2 stages, each driving the next and one more stage input

* one stage: differential pair, rppd loads, npn13G2 tail mirrored from bias
.subckt cml_stage vcc vee sub inp inn outp outn bias
xq_inp outn inp tail sub npn13G2 Nx=1
xq_inn outp inn tail sub npn13G2 Nx=1
xr_outp vcc outp sub rppd w=1u l=1.67u
xr_outn vcc outn sub rppd w=1u l=1.67u
xq_tail tail bias vee sub npn13G2 Nx=1
.ends cml_stage

* the chain; each stage output also drives a stage whose outputs are open, the last drives two
.subckt cml_chain vcc vee sub inp inn outp outn
iref vcc bias 0.6m
xq_ref bias bias vee sub npn13G2 Nx=1
xs1 vcc vee sub inp inn s1p s1n bias cml_stage
xd1 vcc vee sub s1p s1n d1p d1n bias cml_stage
xs2 vcc vee sub s1p s1n s2p s2n bias cml_stage
xd2 vcc vee sub s2p s2n d2p d2n bias cml_stage
xs3 vcc vee sub s2p s2n outp outn bias cml_stage
xd3 vcc vee sub outp outn d3p d3n bias cml_stage
xd4 vcc vee sub outp outn d4p d4n bias cml_stage
.ends cml_chain
