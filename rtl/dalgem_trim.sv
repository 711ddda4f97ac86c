// ==================================================================================================
// dalgem_trim.sv    Serial trim register for the cutoff
// ==================================================================================================
// Word MSB first on SCLK rising while SLE = 0; SLE = 1 at a rising edge latches it. SDO leaves on
// the falling edge, so a second filter on the same line samples it with half a period of hold.

module dalgem_trim #(
    parameter int unsigned          WIDTH = 6,
    parameter logic [WIDTH-1:0]     RESET = {1'b1, {(WIDTH-1){1'b0}}}    // MSB only: untrimmed R
) (
    input  logic                    SCLK,
    input  logic                    SDI,
    input  logic                    SLE,
    input  logic                    RSTN,               // asynchronous, active low
    output logic                    SDO,
    output logic [WIDTH-1:0]        TRIM
);

    // --- shift register ---------------------------------------------------------------------------
    logic [WIDTH-1:0] shift_q;

    always_ff @(posedge SCLK or negedge RSTN) begin
        if (!RSTN)
            shift_q <= '0;
        else if (!SLE)
            shift_q <= {shift_q[WIDTH-2:0], SDI};       // MSB enters first
    end

    // --- trim latch -------------------------------------------------------------------------------
    always_ff @(posedge SCLK or negedge RSTN) begin
        if (!RSTN)
            TRIM <= RESET;
        else if (SLE)
            TRIM <= shift_q;
    end

    // --- serial out, falling edge -----------------------------------------------------------------
    always_ff @(negedge SCLK or negedge RSTN) begin
        if (!RSTN)
            SDO <= 1'b0;
        else
            SDO <= shift_q[WIDTH-1];
    end

endmodule
