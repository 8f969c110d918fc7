// Calibrator behind one input and one output vector for ngspice d_cosim.
`timescale 1ps/1ps

module calibrator_cosim (
    input  logic [4:0]  din,   // TRIPB, TRIPA, EN, RST_N, CLK
    output logic [12:0] dout   // CAL_ERR, CAL_DONE, CLR, TRIMB[4:0], TRIMA[4:0]
);

    calibrator core (
        .CLK      (din[0]),
        .RST_N    (din[1]),
        .EN       (din[2]),
        .TRIPA    (din[3]),
        .TRIPB    (din[4]),
        .TRIMA    (dout[4:0]),
        .TRIMB    (dout[9:5]),
        .CLR      (dout[10]),
        .CAL_DONE (dout[11]),
        .CAL_ERR  (dout[12])
    );

endmodule
