rtl/skomon_seq.sv
rtl/skomon_model.sv
