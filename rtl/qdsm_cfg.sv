// Bank codes of the quadrature modulator, taken from pins on a LOAD strobe.
module qdsm_cfg (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       LOAD,
    input  logic [6:0] CODE1,
    input  logic [6:0] CODE2,
    output logic [6:0] C1,
    output logic [6:0] C2
);

    localparam logic [6:0] RESET_CODE1 = 7'd9;
    localparam logic [6:0] RESET_CODE2 = 7'd33;

    // RESET SYNCHRONISER
    // Asserted at once, released two CLK edges after RST_N rises.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // LOAD SYNCHRONISER
    // Two flops into the CLK domain, and a third to find the rising edge.
    logic [2:0] load_sync;
    logic       capture;

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) load_sync <= 3'b000;
        else          load_sync <= {load_sync[1:0], LOAD};
    end

    assign capture = load_sync[1] & ~load_sync[2];

    // CODES
    // CODE1 and CODE2 are quasi-static: stable for the whole LOAD pulse, which is at least five
    // periods long, so they are sampled here straight from the pins.
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            C1 <= RESET_CODE1;
            C2 <= RESET_CODE2;
        end else if (capture) begin
            C1 <= CODE1;
            C2 <= CODE2;
        end
    end

endmodule
