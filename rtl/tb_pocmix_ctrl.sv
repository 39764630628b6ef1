// ---------------------------------------------------------------------------
// tb_pocmix_ctrl.sv  self-checking testbench of pocmix_ctrl
// ---------------------------------------------------------------------------

`timescale 1ns / 100ps

module tb_pocmix_ctrl;

    // -----------------------------------------------------------------------
    // Settings
    // -----------------------------------------------------------------------

    localparam real PERIOD_NS      = 10.0;
    localparam int  PULSES         = 400;
    localparam int  PRINT_LIMIT    = 200;

    // Reference latencies in clk cycles. Edge E0 is the first rising clk edge
    // at which the enable synchroniser samples enable high, with the internal
    // reset released (rst_n high at the two edges before it). settle is low
    // after edge E0 + 512, lo_rst after E0 + 520 and ready is high after
    // E0 + 536, as long as enable is sampled high at every edge up to two
    // edges before each of these. An edge that samples enable low returns all
    // three outputs two edges later.
    localparam int  SETTLE_LATENCY = 512;
    localparam int  LO_RST_LATENCY = 520;
    localparam int  READY_LATENCY  = 536;
    localparam int  RETURN_EDGES   = 2;

    // -----------------------------------------------------------------------
    // Device under test
    // -----------------------------------------------------------------------

    logic clk = 1'b0;
    logic rst_n;
    logic enable;
    logic settle;
    logic lo_rst;
    logic ready;

    pocmix_ctrl dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .enable (enable),
        .settle (settle),
        .lo_rst (lo_rst),
        .ready  (ready)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // -----------------------------------------------------------------------
    // Reference model
    // -----------------------------------------------------------------------

    // Edges are numbered from 1. last_low[k] is the latest edge, k edges
    // back, whose sample was low (or fell in reset), so a window of edges
    // a to b was sampled high throughout when last_low at b is below a.
    longint edge_count = 0;
    longint last_low [0:RETURN_EDGES];
    int     reset_high_edges = 0;
    logic   expect_settle = 1'b1;
    logic   expect_lo_rst = 1'b1;
    logic   expect_ready  = 1'b0;

    initial for (int k = 0; k <= RETURN_EDGES; k++) last_low[k] = 0;

    function automatic logic window_high(longint first);
        return last_low[RETURN_EDGES] < first;
    endfunction

    always @(posedge clk) begin
        logic sample;

        edge_count++;
        sample = rst_n === 1'b1 && reset_high_edges >= 2 && enable === 1'b1;
        if (rst_n === 1'b1) reset_high_edges++;
        else                reset_high_edges = 0;

        for (int k = RETURN_EDGES; k > 0; k--) last_low[k] = last_low[k - 1];
        if (!sample) last_low[0] = edge_count;

        expect_settle = !window_high(edge_count - SETTLE_LATENCY);
        expect_lo_rst = !window_high(edge_count - LO_RST_LATENCY);
        expect_ready  =  window_high(edge_count - READY_LATENCY);
    end

    always @(negedge rst_n) begin
        reset_high_edges = 0;
        for (int k = 0; k <= RETURN_EDGES; k++) last_low[k] = edge_count;
        expect_settle = 1'b1;
        expect_lo_rst = 1'b1;
        expect_ready  = 1'b0;
    end

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------

    int failures = 0;
    int checks   = 0;
    int resets   = 0;
    int releases = 0;
    int readies  = 0;

    always @(negedge rst_n) resets++;
    always @(negedge settle) releases++;
    always @(posedge ready) readies++;

    function automatic void fail(string message);
        failures++;
        if (failures <= PRINT_LIMIT) $display("FAIL %t: %s", $realtime, message);
        else if (failures == PRINT_LIMIT + 1) $display("further failures are counted, not printed");
    endfunction

    function automatic void check_outputs(string where);
        checks++;
        if ((^{settle, lo_rst, ready}) === 1'bx)
            fail($sformatf("%s: unknown output settle=%b lo_rst=%b ready=%b", where, settle, lo_rst, ready));
        else if (settle !== expect_settle || lo_rst !== expect_lo_rst || ready !== expect_ready)
            fail($sformatf("%s: settle=%b lo_rst=%b ready=%b, expected %b %b %b (edge %0d)", where,
                           settle, lo_rst, ready, expect_settle, expect_lo_rst, expect_ready, edge_count));
    endfunction

    // Outputs are compared half a period after every edge, once the first
    // reset has been applied.
    logic checking = 1'b0;

    always @(negedge clk) if (checking) check_outputs("cycle");

    always @(negedge rst_n) begin
        #1;
        if (checking && rst_n === 1'b0) check_outputs("asynchronous reset");
    end

    // -----------------------------------------------------------------------
    // Stimulus helpers
    // -----------------------------------------------------------------------

    int unsigned seed = 1;

    function automatic int unsigned draw(int unsigned low, int unsigned high);
        return low + ($unsigned($random(seed)) % (high - low + 1));
    endfunction

    // A time inside the cycle that keeps 0.2 ns from both clock edges, so
    // every input change has one defined sampling edge.
    task automatic off_edge_delay();
        int unsigned tenths;
        tenths = draw(2, 96);
        if (tenths >= 48 && tenths <= 52) tenths += 5;
        #(tenths * 0.1);
    endtask

    task automatic wait_cycles(int unsigned cycles);
        repeat (cycles) @(posedge clk);
    endtask

    // -----------------------------------------------------------------------
    // Directed latency test
    // -----------------------------------------------------------------------

    task automatic measure_latency();
        longint first_edge;
        longint settle_edge = -1;
        longint lo_rst_edge = -1;
        longint ready_edge  = -1;

        @(posedge clk);
        #3 enable = 1'b1;
        @(posedge clk);
        #1 first_edge = edge_count;
        for (int k = 0; k < READY_LATENCY + 8; k++) begin
            @(negedge clk);
            if (settle === 1'b0 && settle_edge < 0) settle_edge = edge_count;
            if (lo_rst === 1'b0 && lo_rst_edge < 0) lo_rst_edge = edge_count;
            if (ready  === 1'b1 && ready_edge  < 0) ready_edge  = edge_count;
        end
        $display("latency settle = %0d, lo_rst = %0d, ready = %0d cycles", settle_edge - first_edge,
                 lo_rst_edge - first_edge, ready_edge - first_edge);
        if (settle_edge - first_edge != SETTLE_LATENCY) fail("settle latency");
        if (lo_rst_edge - first_edge != LO_RST_LATENCY) fail("lo_rst latency");
        if (ready_edge  - first_edge != READY_LATENCY)  fail("ready latency");

        @(posedge clk);
        #4 enable = 1'b0;
        repeat (3) @(posedge clk);
        #1;
        if (settle !== 1'b1 || lo_rst !== 1'b1 || ready !== 1'b0) fail("outputs not returned 3 cycles after enable fell");
    endtask

    // -----------------------------------------------------------------------
    // Random reset assertions
    // -----------------------------------------------------------------------

    logic random_phase = 1'b0;

    initial begin
        wait (random_phase);
        forever begin
            wait_cycles(draw(200, 6000));
            off_edge_delay();
            rst_n = 1'b0;
            if (draw(0, 3) == 0) #(draw(20, 90) * 0.1);
            else begin
                wait_cycles(draw(1, 30));
                off_edge_delay();
            end
            rst_n = 1'b1;
        end
    end

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    initial begin
        int unsigned high_cycles;
        int unsigned kind;

        $timeformat(-9, 1, " ns", 12);

        // Outputs must be known from reset alone, with enable unknown and
        // before the first clock edge.
        rst_n  = 1'b0;
        enable = 1'bx;
        #1;
        checking = 1'b1;
        check_outputs("reset before the first clock edge");
        wait_cycles(3);
        enable = 1'b0;
        off_edge_delay();
        rst_n = 1'b1;
        wait_cycles(4);

        measure_latency();
        wait_cycles(10);

        // Short pulses, pulses just around each release, and long ones, with
        // changes anywhere inside the cycle.
        random_phase = 1'b1;
        for (int pulse = 0; pulse < PULSES; pulse++) begin
            kind = draw(0, 5);
            case (kind)
                0: high_cycles = 0;
                1: high_cycles = draw(1, 40);
                2: high_cycles = draw(SETTLE_LATENCY - 4, SETTLE_LATENCY + 4);
                3: high_cycles = draw(LO_RST_LATENCY - 4, READY_LATENCY + 4);
                default: high_cycles = draw(40, 1500);
            endcase
            off_edge_delay();
            enable = 1'b1;
            if (high_cycles == 0) #(draw(2, 30) * 0.1);
            else begin
                wait_cycles(high_cycles);
                off_edge_delay();
            end
            enable = 1'b0;
            wait_cycles(draw(0, 12));
        end

        wait_cycles(READY_LATENCY + 10);
        $display("checks = %0d, resets = %0d, settle releases = %0d, ready = %0d", checks, resets, releases, readies);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
