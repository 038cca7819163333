src/model/tilpz_params.sv
src/model/tilpz_csa.sv
src/model/tilpz_pz.sv
src/model/tilpz_shaper1.sv
src/model/tilpz_shaper2.sv
src/model/tilpz_comparator.sv
src/model/tilpz_model.sv
