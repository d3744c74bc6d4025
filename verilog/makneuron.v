// -----------------------------------------------------------------------------
// makneuron.v  port-only view of the neuron macro
// -----------------------------------------------------------------------------

(* blackbox *)
module makneuron (
    inout  wire VDD,
    inout  wire VSS,
    input  wire IN,
    input  wire EN,
    output wire OUT
);
endmodule
