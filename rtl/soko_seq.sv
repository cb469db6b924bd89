// Wake-up sequencer and clock gate of the oscillator. While ALIVE is low the run latch is
// transparent, so RUN follows EN without a clock, and once the bias is up RUN only falls through a
// stop flop set at a CLK_RAW edge. EN reaches the gate only through two CLK_RAW flops, and a latch
// that is transparent in the low phase releases CLK from CLK_RAW's fifth rising edge after RUN, so
// every CLK pulse is a whole CLK_RAW pulse. BIAS_OK falls early while the reference is being
// lost and the core still runs: it drops READY and the gate enable at once, the latch closes the
// gate in the low phase, and the release is counted again once BIAS_OK returns.

module soko_seq (
    input  logic EN,
    input  logic CLK_RAW,
    input  logic ALIVE,
    input  logic BIAS_OK,
    input  logic POR_N,
    output logic RUN,
    output logic RUN_N,
    output logic CLK,
    output logic READY
);

    logic stopped;
    logic stop_clear_n;
    logic run_clear_n;
    logic run_state;
    logic clear_n;
    logic enable_meta;
    logic enable_sync;
    logic [1:0] edges;
    logic counted;
    logic release_clear_n;
    logic [1:0] release_edges;
    logic release_counted;
    logic gate_enable;
    logic gate_open;

    // run latch
    // The stop flop is cleared only once ALIVE has fallen, and the run latch reopens at the same
    // moment. A new EN is therefore taken only after the bias has really gone, so RUN has no runt.
    assign stop_clear_n = ALIVE & POR_N;
    assign run_clear_n = POR_N & ~stopped;

    always_latch
        if (!run_clear_n)
            run_state <= 1'b0;
        else if (!ALIVE)
            run_state <= EN;

    assign RUN = run_state;
    assign RUN_N = ~run_state;

    assign clear_n = run_state & ALIVE & POR_N;

    // enable synchroniser
    always_ff @(posedge CLK_RAW or negedge clear_n)
        if (!clear_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= EN;
            enable_sync <= enable_meta;
        end

    // rising edges since wake
    always_ff @(posedge CLK_RAW or negedge clear_n)
        if (!clear_n)
            edges <= 2'd0;
        else if (!counted)
            edges <= edges + 2'd1;

    assign counted = edges == 2'd3;

    // rising edges since the bias was last sound
    assign release_clear_n = clear_n & BIAS_OK;

    always_ff @(posedge CLK_RAW or negedge release_clear_n)
        if (!release_clear_n)
            release_edges <= 2'd0;
        else if (!release_counted)
            release_edges <= release_edges + 2'd1;

    assign release_counted = release_edges == 2'd3;

    // gate enable from the fourth edge
    // BIAS_OK clears it without waiting for an edge, because the core may give only one more
    // whole period once the warning trips. The latch below still holds a pulse that has begun.
    always_ff @(posedge CLK_RAW or negedge release_clear_n)
        if (!release_clear_n)
            gate_enable <= 1'b0;
        else
            gate_enable <= enable_sync & release_counted;

    // clock gate
    always_latch
        if (!clear_n)
            gate_open <= 1'b0;
        else if (!CLK_RAW)
            gate_open <= gate_enable;

    assign CLK = CLK_RAW & gate_open;

    // ready flag
    always_ff @(posedge CLK_RAW or negedge release_clear_n)
        if (!release_clear_n)
            READY <= 1'b0;
        else if (gate_open)
            READY <= 1'b1;

    // shutdown decision
    // RUN may only fall at an edge where the gate was already closed through the whole low phase
    // before it, because RUN low forces CLK_RAW low and would cut the last pulse short. The stop
    // also waits for EN low in the first synchroniser flop: a stop taken while that flop holds EN
    // high again would commit a full sleep and wake-up for an EN that is already back. The stop
    // flop samples enable_meta a whole period after it was taken, as enable_sync does, so both
    // see the same settled level.
    always_ff @(posedge CLK_RAW or negedge stop_clear_n)
        if (!stop_clear_n)
            stopped <= 1'b0;
        else if (counted & ~enable_meta & ~enable_sync & ~gate_enable & ~gate_open)
            stopped <= 1'b1;

endmodule
