// Wake-up sequencer and clock gate of the oscillator. While ALIVE is low RUN follows EN without a
// clock, and while ALIVE is high RUN holds until a CLK_RAW edge decides to drop it. EN reaches the
// gate only through two CLK_RAW flops, and a latch that is transparent in the low phase releases
// CLK from CLK_RAW's fifth rising edge after RUN, so every CLK pulse is a whole CLK_RAW pulse.
// RUN falls on the edge after the gate has closed, unless the synchronised EN has come back.

module soko_seq (
    input  logic EN,
    input  logic CLK_RAW,
    input  logic ALIVE,
    input  logic POR_N,
    output logic RUN,
    output logic RUN_N,
    output logic CLK,
    output logic READY
);

    logic run_set;
    logic run_state;
    logic clear_n;
    logic enable_meta;
    logic enable_sync;
    logic [1:0] edges;
    logic gate_enable;
    logic gate_open;
    logic stop;

    // run state
    // POR_N is part of the set term so that the set and the clear never overlap, and RUN rises
    // the moment POR_N releases with EN already high.
    assign run_set = EN & ~ALIVE & POR_N;

    always_ff @(posedge CLK_RAW or posedge run_set or negedge POR_N)
        if (!POR_N)
            run_state <= 1'b0;
        else if (run_set)
            run_state <= 1'b1;
        else if (stop)
            run_state <= 1'b0;

    // EN low with the bias gone drops RUN at once, because CLK_RAW is then held low. run_state
    // may stay set behind this mask, which is harmless while ALIVE stays low.
    assign RUN = run_state & POR_N & (EN | ALIVE);
    assign RUN_N = ~RUN;

    assign clear_n = RUN & ALIVE;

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
        else if (edges != 2'd3)
            edges <= edges + 2'd1;

    // gate enable from the fourth edge
    always_ff @(posedge CLK_RAW or negedge clear_n)
        if (!clear_n)
            gate_enable <= 1'b0;
        else
            gate_enable <= enable_sync & (edges == 2'd3);

    // clock gate
    always_latch
        if (!clear_n)
            gate_open <= 1'b0;
        else if (!CLK_RAW)
            gate_open <= gate_enable;

    assign CLK = CLK_RAW & gate_open;

    // ready flag
    always_ff @(posedge CLK_RAW or negedge clear_n)
        if (!clear_n)
            READY <= 1'b0;
        else
            READY <= gate_open;

    // shutdown decision
    // The first two edges are excluded because the synchroniser has not yet sampled EN.
    assign stop = edges[1] & ~enable_sync & ~gate_enable & ~gate_open;

endmodule
