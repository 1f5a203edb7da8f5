# Reference impedance sweep

Codes 511 and 512 held for ten periods at ff_hot's process and passives, -40 C, VDD 1.32 V and VDDH 3.6 V (hold_reference bench and its row's crossing, extracted cdac_pair), with each reference behind the impedance below. Written by tools/reference_sweep.py (`make reference-sweep`) on 2026-12-26 from commit 6f15b86 with uncommitted changes. The hold limit is 0.5 LSB.

| impedance (Ohm) | worst (LSB) | 511 (LSB) | 512 (LSB) | handover part (LSB) | VREFL (LSB) | VREFH (LSB) | result |
|---|---|---|---|---|---|---|---|
| 10 | 0.041 | 0.040 | 0.041 | 0.041 | 0.016 | 0.047 | met |
| 100 | 0.041 | 0.040 | 0.041 | 0.041 | 0.140 | 0.348 | met |
| 300 | 0.103 | 0.103 | 0.041 | 0.041 | 0.329 | 0.644 | met |
