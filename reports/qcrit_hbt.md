# Qcrit at the collectors of an npn13G2 CML chain

Made by `make study` at commit 6f02a94. The chain is design/cml_chain.sp (doc/cml_chain.rst): three CML buffer stages of npn13G2 with rppd loads and mirrored tails, each stage also driving one more stage input and the last two, and each output of the last stage carrying an end load of 10 fF. The first stage is held with the struck collector high, and the strike current flows from that collector to the substrate node. Qcrit is the least charge that changes the sign of the last stage's differential output. Every deck reads back, before the strike, the VCE of every npn13G2 (above 0.3 V, at most the model card's 1.6 V), the swing of every stage (within 20% of 300 mV), the last stage's sign and the struck collector's level.

| Corner | Collector | Shape | Qcrit (fC) | Runs | Largest VCE (V) | Replay below / above |
|---|---|---|---|---|---|---|
| typ | q_inp | double | 50.0000 | 16 | 1.1429 | hold / flip |
| typ | q_inp | sqrt | 43.2500 | 16 | 1.1429 | hold / flip |
| typ | q_inn | double | 50.0000 | 16 | 1.1429 | hold / flip |
| typ | q_inn | sqrt | 43.2500 | 16 | 1.1429 | hold / flip |
| slow | q_inp | double | 52.1250 | 16 | 1.0153 | hold / flip |
| slow | q_inp | sqrt | 45.0000 | 16 | 1.0153 | hold / flip |
| slow | q_inn | double | 52.1250 | 16 | 1.0153 | hold / flip |
| slow | q_inn | sqrt | 45.0000 | 16 | 1.0153 | hold / flip |
| fast | q_inp | double | 49.2500 | 16 | 1.3006 | hold / flip |
| fast | q_inp | sqrt | 42.8125 | 16 | 1.3006 | hold / flip |
| fast | q_inn | double | 49.2500 | 16 | 1.3006 | hold / flip |
| fast | q_inn | sqrt | 42.8125 | 16 | 1.3006 | hold / flip |

Every Qcrit was replayed 0.2 fC below and above in fresh decks, with 0 misses.

## Operating point

Every npn13G2 at rest with q_inp's collector high (the other state mirrors each pair), from an operating-point run at each corner.

| Transistor | typ VCE (V) | typ VBE (V) | typ IC (mA) | slow VCE (V) | slow VBE (V) | slow IC (mA) | fast VCE (V) | fast VBE (V) | fast IC (mA) |
|---|---|---|---|---|---|---|---|---|---|
| xq_ref | 0.8537 | 0.8367 | 0.5931 | 0.7818 | 0.7629 | 0.5795 | 0.8952 | 0.8814 | 0.5980 |
| xs1.xq_inp | 0.8562 | 0.5571 | 0.0000 | 0.7818 | 0.4847 | 0.0003 | 0.8991 | 0.5994 | 0.0000 |
| xs1.xq_inn | 0.5500 | 0.8395 | 0.6153 | 0.4629 | 0.7654 | 0.5903 | 0.6056 | 0.8846 | 0.6429 |
| xs1.xq_tail | 1.1429 | 0.8361 | 0.6162 | 1.0153 | 0.7625 | 0.5931 | 1.3006 | 0.8805 | 0.6431 |
| xd1.xq_inp | 0.8579 | 0.5508 | 0.0000 | 0.7875 | 0.4658 | 0.0002 | 0.8996 | 0.6059 | 0.0000 |
| xd1.xq_inn | 0.5509 | 0.8395 | 0.6152 | 0.4658 | 0.7654 | 0.5903 | 0.6059 | 0.8846 | 0.6428 |
| xd1.xq_tail | 1.1421 | 0.8361 | 0.6161 | 1.0124 | 0.7625 | 0.5930 | 1.3004 | 0.8805 | 0.6431 |
| xs2.xq_inp | 0.8571 | 0.5508 | 0.0000 | 0.7847 | 0.4658 | 0.0002 | 0.8994 | 0.6059 | 0.0000 |
| xs2.xq_inn | 0.5509 | 0.8395 | 0.6152 | 0.4658 | 0.7654 | 0.5903 | 0.6059 | 0.8846 | 0.6428 |
| xs2.xq_tail | 1.1421 | 0.8361 | 0.6161 | 1.0124 | 0.7625 | 0.5930 | 1.3004 | 0.8805 | 0.6431 |
| xd2.xq_inp | 0.8579 | 0.5509 | 0.0000 | 0.7874 | 0.4657 | 0.0002 | 0.8996 | 0.6059 | 0.0000 |
| xd2.xq_inn | 0.5509 | 0.8395 | 0.6152 | 0.4657 | 0.7654 | 0.5903 | 0.6059 | 0.8846 | 0.6428 |
| xd2.xq_tail | 1.1421 | 0.8361 | 0.6161 | 1.0125 | 0.7625 | 0.5930 | 1.3004 | 0.8805 | 0.6431 |
| xs3.xq_inp | 0.8570 | 0.5509 | 0.0000 | 0.7847 | 0.4657 | 0.0002 | 0.8994 | 0.6059 | 0.0000 |
| xs3.xq_inn | 0.5509 | 0.8395 | 0.6152 | 0.4657 | 0.7654 | 0.5903 | 0.6059 | 0.8846 | 0.6428 |
| xs3.xq_tail | 1.1421 | 0.8361 | 0.6161 | 1.0125 | 0.7625 | 0.5930 | 1.3004 | 0.8805 | 0.6431 |
| xd3.xq_inp | 0.8579 | 0.5509 | 0.0000 | 0.7874 | 0.4657 | 0.0002 | 0.8996 | 0.6059 | 0.0000 |
| xd3.xq_inn | 0.5509 | 0.8395 | 0.6152 | 0.4657 | 0.7654 | 0.5903 | 0.6059 | 0.8846 | 0.6428 |
| xd3.xq_tail | 1.1421 | 0.8361 | 0.6161 | 1.0125 | 0.7625 | 0.5930 | 1.3004 | 0.8805 | 0.6431 |
| xd4.xq_inp | 0.8579 | 0.5509 | 0.0000 | 0.7874 | 0.4657 | 0.0002 | 0.8996 | 0.6059 | 0.0000 |
| xd4.xq_inn | 0.5509 | 0.8395 | 0.6152 | 0.4657 | 0.7654 | 0.5903 | 0.6059 | 0.8846 | 0.6428 |
| xd4.xq_tail | 1.1421 | 0.8361 | 0.6161 | 1.0125 | 0.7625 | 0.5930 | 1.3004 | 0.8805 | 0.6431 |
