// ==================================================================================================
// trim_model.sv    Reference model of the trim register
// ==================================================================================================
// Written from the architecture's words, not from the RTL. The bench calls it at each edge it
// drives, with the inputs it drove; it holds no clock or net of its own.

module trim_model;

    // --- state ------------------------------------------------------------------------------------
    localparam int unsigned   BITS  = 6;
    localparam int unsigned   CODES = 1 << BITS;             // 64
    localparam bit [BITS-1:0] RESET = 6'b100000;             // untrimmed

    bit [BITS-1:0]            word;                          // shift register
    bit [BITS-1:0]            trim  = RESET;
    bit                       sdo;
    bit                       held;                          // RSTN low

    // --- SCLK rising ------------------------------------------------------------------------------
    // SLE = 1: the word moves to TRIM, no shift. SLE = 0: MSB first, word = 2 word + SDI mod 64.
    task automatic rise(input bit sdi, input bit sle);
        if (held)
            return;
        if (sle)
            trim = word;
        else
            word = BITS'((2 * int'(word) + int'(sdi)) % CODES);
    endtask

    // --- SCLK falling -----------------------------------------------------------------------------
    task automatic fall();
        if (!held)
            sdo = word[BITS-1];                              // MSB out
    endtask

    // --- RSTN -------------------------------------------------------------------------------------
    task automatic reset();
        held = 1'b1;
        word = '0;
        trim = RESET;
        sdo  = 1'b0;
    endtask

    task automatic release_reset();
        held = 1'b0;
    endtask

endmodule
