* model bench test row, wire capacitors only, written for tests/test_measure_model.py
.subckt ninta_row ml eval match sl1_0 sl0_0 sl1_1 sl0_1 vss
Cw0 ml vss 6f
Cw1 ml sl1_0 0.5f
Cw2 sl0_0 ml 0.25f
Cw3 ml sl1_1 0.25f
Cw4 eval vss 3f
Cw5 match ml 1f
Cw6 sl1_0 vss 1f
Cw7 sl0_1 vss 1.5f
.ends ninta_row
.subckt other ml vss
Cx ml vss 100f
.ends other
