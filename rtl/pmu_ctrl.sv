// a coarse time precision: the ngspice shim tolerates a step that spice takes back by one
// precision unit, and spice takes back steps of a few ns near clock edges
`timescale 10ns/10ns

module pmu_ctrl (
    input  logic       ckd,
    input  logic       rstn,
    input  logic       low,
    input  logic       xgood,
    input  logic       awake,
    input  logic       ovr,
    input  logic [3:0] sel,
    input  logic [3:0] act,
    input  logic [3:0] hrv,
    output logic [3:0] ring_sel,
    output logic       load_en,
    output logic       ckb,
    output logic       bod_low,
    output logic [1:0] mode
);

    typedef enum logic [1:0] {
        RECOVERY    = 2'd0,
        OPERATIONAL = 2'd1,
        DEEP_SLEEP  = 2'd2
    } state_t;

    localparam int RECOVERY_PERIODS = 1 << 20;
    localparam int SLEEP_PERIODS    = 1 << 10;
    localparam int FAST_DECISIONS   = 4;
    // 16 periods a fast decision: the top code runs at 1.2 MHz at ss_cold, where two
    // decisions of 64 periods would hold LOAD_EN back past 100 us after reset
    localparam int FAST_LOG2        = 4;

    state_t state;
    logic [20:0] dwell;
    logic [15:0] divider;
    logic [2:0]  fast_left;
    logic [3:0]  divide_log2;
    logic        sample_low;
    logic        last_low;
    logic        load_request;
    logic        load_clear_n;
    logic [1:0]  xgood_sync;
    logic        xgood_seen;

    // clock select
    always_comb begin
        if (ovr)
            ring_sel = sel;
        else if (state == OPERATIONAL && awake)
            ring_sel = act;
        else if (state == DEEP_SLEEP)
            ring_sel = 4'd0;
        else
            ring_sel = hrv;
    end

    // brown-out clock: 2^n periods of CKD per decision
    // the fast codes (8 to 15) keep their decisions between 0.2 and 2 kHz at every corner; the
    // slow codes spread about 300 times over the corners, so their n holds only the typical
    // corner near 1 kHz
    function automatic logic [3:0] code_log2(input logic [3:0] code);
        case (code)
            4'd0:    code_log2 = 4'd0;
            4'd1:    code_log2 = 4'd0;
            4'd2:    code_log2 = 4'd0;
            4'd3:    code_log2 = 4'd0;
            4'd4:    code_log2 = 4'd0;
            4'd5:    code_log2 = 4'd1;
            4'd6:    code_log2 = 4'd2;
            4'd7:    code_log2 = 4'd3;
            4'd8:    code_log2 = 4'd7;
            4'd9:    code_log2 = 4'd8;
            4'd10:   code_log2 = 4'd9;
            4'd11:   code_log2 = 4'd9;
            4'd12:   code_log2 = 4'd10;
            4'd13:   code_log2 = 4'd11;
            4'd14:   code_log2 = 4'd11;
            default: code_log2 = 4'd12;
        endcase
    endfunction

    assign divide_log2 = (fast_left != 0) ? 4'(FAST_LOG2) : code_log2(ring_sel);

    // ckb is high for the first half of each decision period and low for the second;
    // LOW is read as ckb falls, half a period after the comparator fired on its rise
    always_ff @(posedge ckd or negedge rstn) begin
        if (!rstn) begin
            divider    <= '0;
            ckb        <= 1'b0;
            fast_left  <= 3'(FAST_DECISIONS);
            sample_low <= 1'b0;
        end else begin
            sample_low <= 1'b0;
            if (divide_log2 == 0) begin
                ckb        <= ~ckb;
                sample_low <= ckb;
                divider    <= '0;
            end else if (divider >= (16'd1 << divide_log2) - 16'd1) begin
                divider    <= '0;
                ckb        <= 1'b1;
            end else begin
                divider <= divider + 16'd1;
                if (ckb && divider == (16'd1 << (divide_log2 - 4'd1)) - 16'd1) begin
                    ckb        <= 1'b0;
                    sample_low <= 1'b1;
                    if (fast_left != 0)
                        fast_left <= fast_left - 3'd1;
                end
            end
        end
    end

    // xgood is asynchronous to ckd
    always_ff @(posedge ckd or negedge rstn) begin
        if (!rstn)
            xgood_sync <= 2'b00;
        else
            xgood_sync <= {xgood_sync[0], xgood};
    end

    assign xgood_seen = xgood_sync[1];

    // two equal decisions in a row count as one
    always_ff @(posedge ckd or negedge rstn) begin
        if (!rstn) begin
            last_low <= 1'b1;
            bod_low  <= 1'b1;
        end else if (sample_low) begin
            last_low <= low;
            if (low == last_low)
                bod_low <= low;
        end
    end

    // mode states
    always_ff @(posedge ckd or negedge rstn) begin
        if (!rstn) begin
            state <= RECOVERY;
            dwell <= '0;
        end else begin
            case (state)
                RECOVERY: begin
                    if (!bod_low && xgood_seen) begin
                        state <= OPERATIONAL;
                        dwell <= '0;
                    end else if (bod_low && dwell >= 21'(RECOVERY_PERIODS - 1)) begin
                        state <= DEEP_SLEEP;
                        dwell <= '0;
                    end else if (bod_low) begin
                        dwell <= dwell + 21'd1;
                    end else begin
                        dwell <= '0;
                    end
                end
                OPERATIONAL: begin
                    dwell <= '0;
                    if (!xgood_seen)
                        state <= RECOVERY;
                    else if (bod_low)
                        state <= DEEP_SLEEP;
                end
                DEEP_SLEEP: begin
                    if (dwell >= 21'(SLEEP_PERIODS - 1)) begin
                        state <= RECOVERY;
                        dwell <= '0;
                    end else begin
                        dwell <= dwell + 21'd1;
                    end
                end
                default: begin
                    state <= RECOVERY;
                    dwell <= '0;
                end
            endcase
        end
    end

    // load enable, cleared at once by XGOOD without the clock
    assign load_clear_n = rstn && xgood;

    always_ff @(posedge ckd or negedge load_clear_n) begin
        if (!load_clear_n)
            load_request <= 1'b0;
        else
            load_request <= (state == OPERATIONAL) && awake && !bod_low && xgood_seen;
    end

    assign load_en = load_request && xgood;
    assign mode    = state;

endmodule
