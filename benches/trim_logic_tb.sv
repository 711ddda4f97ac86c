// ==================================================================================================
// trim_logic_tb.sv    Trim register against its model, I and Q chained
// ==================================================================================================
`timescale 1ns / 1ps

module trim_logic_tb;

    // ==============================================================================================
    // Conditions
    // ==============================================================================================
    localparam int        OPS      = 4000;                  // SCLK cycles
    localparam int        SEED     = 20261225;
    localparam int        HALF     = 50;                    // ns, SCLK 10 MHz
    localparam int        SET      = 25;                    // ns after falling, SDI and SLE
    localparam int        LOOK     = 1;                     // ns after an edge, check
    localparam int        GAP      = 4;                     // ns, RSTN edge to SCLK edge
    localparam int        RUN_MAX  = 15;                    // bits before a latch
    localparam int        HOLD_MAX = 3;                     // SCLK edges under one pulse
    localparam int        ONE_IN   = 40;                    // cycles a reset pulse, mean
    localparam int        SHOWN    = 20;                    // mismatches printed
    localparam bit [5:0]  FIRST    = 6'b101101;             // chain load, ends in B
    localparam bit [5:0]  SECOND   = 6'b010011;             // chain load, ends in A
    localparam bit [11:0] CHAIN    = {FIRST, SECOND};       // MSB first

    // ==============================================================================================
    // Registers and models
    // ==============================================================================================
    logic       sclk = 1'b0;
    logic       sdi  = 1'b0;
    logic       sle  = 1'b0;
    logic       rstn = 1'b1;
    wire        sdo_a, sdo_b;
    wire  [5:0] trim_a, trim_b;

    // A feeds B: A.SDO to B.SDI, one serial line for I and Q
    dalgem_trim dut_a (.SCLK(sclk), .SDI(sdi),   .SLE(sle), .RSTN(rstn), .SDO(sdo_a), .TRIM(trim_a));
    dalgem_trim dut_b (.SCLK(sclk), .SDI(sdo_a), .SLE(sle), .RSTN(rstn), .SDO(sdo_b), .TRIM(trim_b));

    trim_model  model_a ();
    trim_model  model_b ();

    // ==============================================================================================
    // Checks
    // ==============================================================================================
    int         failures = 0;
    int         checks   = 0;
    integer     seed     = SEED;

    function automatic int rnd(input int n);                // 0 to n-1
        return int'($unsigned($random(seed)) % n);
    endfunction

    task automatic miss(input string what, input string got, input string want, input string at);
        failures++;
        if (failures <= SHOWN)
            $display("mismatch at %0d ns after %s: %s is %s, model %s", $time, at, what, got, want);
    endtask

    task automatic check_word(input string what, input logic [5:0] got, input bit [5:0] want,
                              input string at);
        checks++;
        if (got !== want)
            miss(what, $sformatf("%b", got), $sformatf("%b", want), at);
    endtask

    task automatic check_bit(input string what, input logic got, input bit want, input string at);
        checks++;
        if (got !== want)
            miss(what, $sformatf("%b", got), $sformatf("%b", want), at);
    endtask

    // every output of both registers, after every edge of SCLK or RSTN
    task automatic check(input string at);
        check_word("A TRIM", trim_a, model_a.trim, at);
        check_word("B TRIM", trim_b, model_b.trim, at);
        check_bit ("A SDO",  sdo_a,  model_a.sdo,  at);
        check_bit ("B SDO",  sdo_b,  model_b.sdo,  at);
    endtask

    // ==============================================================================================
    // Coverage
    // ==============================================================================================
    // A case never reached counts as a failure: its check did not run.
    int         since     = 0;                              // bits shifted since latch or reset
    int         lat_zero  = 0;                              // latches after 0 bits
    int         lat_short = 0;                              // after 1 to 5
    int         lat_six   = 0;                              // after 6
    int         lat_long  = 0;                              // after more than 6
    int         rst_mid   = 0;                              // pulses inside a word
    int         rst_low   = 0;                              // pulses falling with SCLK low
    int         rst_high  = 0;                              // with SCLK high
    int         rst_edges = 0;                              // pulses held over an SCLK edge

    task automatic reached(input string what, input int count);
        $display("cover: %s %0d", what, count);
        if (count == 0) begin
            failures++;
            $display("coverage hole: %s", what);
        end
    endtask

    // ==============================================================================================
    // SCLK cycle: inputs mid-low, rising edge, falling edge
    // ==============================================================================================
    // Entered and left LOOK after a falling edge. The models take the inputs the bench drove and
    // B takes model A's SDO, so neither reads the RTL.
    task automatic cycle(input bit d, input bit le);
        bit b_in;
        #(SET - LOOK);
        sdi = d;
        sle = le;
        #(HALF - SET);
        sclk = 1'b1;
        if (!model_a.held) begin
            if (le) begin
                if      (since == 0) lat_zero++;
                else if (since <  6) lat_short++;
                else if (since == 6) lat_six++;
                else                 lat_long++;
                since = 0;
            end else
                since++;
        end
        b_in = model_a.sdo;
        model_a.rise(d,    le);
        model_b.rise(b_in, le);
        #(LOOK);
        check("SCLK rising");
        #(HALF - LOOK);
        sclk = 1'b0;
        model_a.fall();
        model_b.fall();
        #(LOOK);
        check("SCLK falling");
    endtask

    // ==============================================================================================
    // RSTN pulses: their own process, edges between SCLK edges
    // ==============================================================================================
    int         low_at, high_at;                            // ns, absolute
    bit         pending  = 1'b0;
    event       go;

    always @(go) begin
        #(low_at - $time);
        rstn = 1'b0;
        if (since > 0) rst_mid++;
        since = 0;
        model_a.reset();
        model_b.reset();
        #(LOOK);
        check("RSTN falling");
        #(high_at - $time);
        rstn = 1'b1;
        model_a.release_reset();
        model_b.release_reset();
        #(LOOK);
        check("RSTN rising");
        pending = 1'b0;
    end

    // Called LOOK after the falling edge at `fall`: RSTN falls in the low (0) or high (1) phase and
    // rises after `held` more SCLK edges, GAP or more from each.
    task automatic plan_pulse(input int fall);
        int phase, held, off_low, off_high;
        phase    = rnd(2);
        held     = rnd(HOLD_MAX + 1);
        off_low  = GAP + rnd(HALF - 2 * GAP - 2);
        off_high = (held == 0) ? off_low + 2 + rnd(HALF - GAP - off_low - 1)
                               : GAP + rnd(HALF - 2 * GAP + 1);
        low_at   = fall + phase * HALF + off_low;
        high_at  = fall + (phase + held) * HALF + off_high;
        if (phase == 0) rst_low++;
        else            rst_high++;
        if (held > 0)   rst_edges++;
        pending  = 1'b1;
        -> go;
    endtask

    // ==============================================================================================
    // Run
    // ==============================================================================================
    int run = 0, lat = 0;
    bit d, le;

    initial begin
        // --- power-up reset, then the grid: falling edges on whole periods ------------------------
        #(5);
        low_at  = 10;
        high_at = 40;
        pending = 1'b1;
        -> go;
        wait (!pending);
        #(2 * HALF + LOOK - $time);

        // --- the architecture's chain load: 12 clocks, the first 6 bits end in B ------------------
        for (int k = 11; k >= 0; k--)
            cycle(CHAIN[k], 1'b0);
        cycle(1'b0, 1'b1);
        check_word("B TRIM, first word",  trim_b,        FIRST,  "the chain load");
        check_word("A TRIM, second word", trim_a,        SECOND, "the chain load");
        check_word("model B, first word", model_b.trim,  FIRST,  "the chain load");
        check_word("model A, second word", model_a.trim, SECOND, "the chain load");

        // --- random words, latches anywhere, reset pulses inside words ----------------------------
        for (int op = 0; op < OPS; op++) begin
            if (!pending && rnd(ONE_IN) == 0)
                plan_pulse(int'($time) - LOOK);
            if (run == 0 && lat == 0) begin
                run = rnd(RUN_MAX + 1);
                lat = 1 + (rnd(4) == 0);                    // now and then two latches
            end
            d = rnd(2);
            if (run > 0) begin
                run--;
                le = 1'b0;
            end else begin
                lat--;
                le = 1'b1;
            end
            cycle(d, le);
        end
        wait (!pending);

        // --- summary ------------------------------------------------------------------------------
        reached("latches after 0 bits",         lat_zero);
        reached("latches after 1 to 5 bits",    lat_short);
        reached("latches after 6 bits",         lat_six);
        reached("latches after 7 or more bits", lat_long);
        reached("reset pulses inside a word",   rst_mid);
        reached("reset pulses from SCLK low",   rst_low);
        reached("reset pulses from SCLK high",  rst_high);
        reached("reset pulses over an edge",    rst_edges);
        $display("checks: %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
