// Wrapper that instantiates the macro as a microcontroller's netlist would

module kasadcdriver_wrapper (
    input  wire adc_inp,
    input  wire adc_inn,
    output wire adc_outp,
    output wire adc_outn,
    input  wire adc_vocm,
    input  wire adc_ibias,
    input  wire adc_pd,
    input  wire adc_gain1,
    inout  wire vccd1,
    inout  wire vssd1
);
    kasadcdriver driver (
        .inp(adc_inp),
        .inn(adc_inn),
        .outp(adc_outp),
        .outn(adc_outn),
        .vocm(adc_vocm),
        .ibias(adc_ibias),
        .pd(adc_pd),
        .gain1(adc_gain1),
        .vdd(vccd1),
        .vss(vssd1)
    );
endmodule
