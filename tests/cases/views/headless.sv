// -----------------------------------------------------------------------------
// headless.sv  model file without the neuron module
// -----------------------------------------------------------------------------

module makneuron_tb;
    real VDD, VSS, IN, OUT;
    logic EN;
endmodule
