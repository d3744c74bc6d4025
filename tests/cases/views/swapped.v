// -----------------------------------------------------------------------------
// swapped.v  port-only view with IN and EN swapped
// -----------------------------------------------------------------------------

(* blackbox *)
module makneuron (
    inout  wire VDD,
    inout  wire VSS,
    input  wire EN,
    input  wire IN,
    output wire OUT
);
endmodule
