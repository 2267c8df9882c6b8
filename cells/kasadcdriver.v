// kasadcdriver: hard-macro view for digital integration, empty inside

(* blackbox *)
module kasadcdriver (
    input  wire inp,
    input  wire inn,
    output wire outp,
    output wire outn,
    input  wire vocm,
    input  wire ibias,
    input  wire pd,
    input  wire gain1,
    inout  wire vdd,
    inout  wire vss
);
endmodule
