// Channel model and calibrator with a free-running clock, shared by the model's testbenches.
// The including module sets PERIOD and FIRST_EDGE, in ns.

logic       CLK = 1'b0;
logic       RST_N = 1'b0;
logic       EN = 1'b1;
logic [4:0] TRIMA, TRIMB;
logic       CLR, CAL_DONE, CAL_ERR, TRIPA, TRIPB, ALARM;

doowell dut (.*);

initial begin
    #(FIRST_EDGE);
    forever begin
        CLK = 1'b1;
        #(PERIOD / 2.0);
        CLK = 1'b0;
        #(PERIOD / 2.0);
    end
end
