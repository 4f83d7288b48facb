logic/legramp_ctrl.sv
logic/legramp_sequencer.sv
logic/legramp_readout.sv
logic/legramp_column.sv
logic/legramp_scan.sv
