# Channel model and its parameter file for the sequencer testbench
-c ../../src/model/model.f
+define+MODEL_PARAMS="tests/cases/model_tt.params"
