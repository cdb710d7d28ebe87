* written by hand for tests/test_extracted_split.py: the capacitor lines of an extraction
.subckt sense_amp BL BLB SAE Q QB VDD VSS
Cw0 oa ob 2.0e-15
Cw1 VSS oa 1.5f
Cw2 FN VDD 0.5e-15
Cw3 fn SAE 250a
.ends
