// feltap port view for instantiating the hard macro; the circuit is ip/feltap.sp
(* blackbox *)
module feltap (
    inout  wire VDD,
    inout  wire VSS,
    input  wire VREFH,
    input  wire VREFL,
    input  wire IBIAS,
    input  wire D5,
    input  wire D4,
    input  wire D3,
    input  wire D2,
    input  wire D1,
    input  wire D0,
    input  wire TRIM4,
    input  wire TRIM3,
    input  wire TRIM2,
    input  wire TRIM1,
    input  wire TRIM0,
    input  wire PD,
    output wire OUT
);
endmodule
