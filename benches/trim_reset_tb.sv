// ==================================================================================================
// trim_reset_tb.sv    Trim register outputs known from reset
// ==================================================================================================
`timescale 1ns / 1ps

module trim_reset_tb;

    // ==============================================================================================
    // Conditions
    // ==============================================================================================
    localparam int       STEP  = 10;                        // ns between checkpoints
    localparam bit [5:0] RESET = 6'b100000;                 // TRIM from reset

    // ==============================================================================================
    // Registers
    // ==============================================================================================
    // SCLK and SLE start X, SDI Z; B takes A's SDO, as I and Q on one line.
    logic       sclk;
    logic       sdi  = 1'bz;
    logic       sle;
    logic       rstn;
    wire        sdo_a, sdo_b;
    wire  [5:0] trim_a, trim_b;

    dalgem_trim dut_a (.SCLK(sclk), .SDI(sdi),   .SLE(sle), .RSTN(rstn), .SDO(sdo_a), .TRIM(trim_a));
    dalgem_trim dut_b (.SCLK(sclk), .SDI(sdo_a), .SLE(sle), .RSTN(rstn), .SDO(sdo_b), .TRIM(trim_b));

    // ==============================================================================================
    // Checkpoint
    // ==============================================================================================
    // Counts each output bit that is X or Z. A known bit off its reset value is printed and counted
    // by the main bench's failures, which checks every output after each RSTN edge.
    int         unknown = 0;

    task automatic bits(input string at, input string what, input logic [5:0] got,
                        input bit [5:0] want, input int width);
        for (int k = 0; k < width; k++)
            if ($isunknown(got[k])) begin
                unknown++;
                $display("reset: %s, %s bit %0d is %b", at, what, k, got[k]);
            end else if (got[k] !== want[k])
                $display("reset: %s, %s bit %0d is %b, not %b (main bench)", at, what, k, got[k],
                         want[k]);
    endtask

    task automatic look(input string at);
        bits(at, "A TRIM", trim_a,        RESET, 6);
        bits(at, "A SDO",  {5'b0, sdo_a}, '0,    1);
        bits(at, "B TRIM", trim_b,        RESET, 6);
        bits(at, "B SDO",  {5'b0, sdo_b}, '0,    1);
        $display("checkpoint: %s, TRIM and SDO %b %b, %b %b", at, trim_a, sdo_a, trim_b, sdo_b);
    endtask

    // ==============================================================================================
    // Run
    // ==============================================================================================
    // RSTN is driven low at time 0, an X to 0 edge as from a driver. A declaration's initial
    // value makes no edge, and the RTL's asynchronous reset would then not act.
    initial begin
        rstn = 1'b0;
        #(STEP);
        look("RSTN low, inputs X or Z");
        sclk = 1'b0;
        sdi  = 1'b0;
        sle  = 1'b0;
        #(STEP);
        look("RSTN low, inputs known");
        rstn = 1'b1;
        #(STEP);
        look("RSTN released, SCLK idle");
        $display("reset_unknown = %0d", unknown);
        $finish;
    end

endmodule
