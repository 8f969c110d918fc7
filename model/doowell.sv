// The channel model with the calibrator of rtl/calibrator.sv in the loop.
`timescale 1ns/1ps

module doowell (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    output logic [4:0] TRIMA,
    output logic [4:0] TRIMB,
    output logic       CLR,
    output logic       CAL_DONE,
    output logic       CAL_ERR,
    output logic       TRIPA,
    output logic       TRIPB,
    output logic       ALARM
);

    calibrator calibrator (
        .CLK, .RST_N, .EN, .TRIPA, .TRIPB, .TRIMA, .TRIMB, .CLR, .CAL_DONE, .CAL_ERR
    );

    doowell_channel channel (
        .CLK, .EN, .TRIMA, .TRIMB, .CLR, .TRIPA, .TRIPB, .ALARM
    );

endmodule
