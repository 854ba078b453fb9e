// ============================================================================
// march_seq.sv  March C- and trim sequencer for sram16x16
// ============================================================================

module march_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start_march,
    input  logic        start_trim,
    input  logic [15:0] dout,
    output logic        we,
    output logic [3:0]  addr,
    output logic [15:0] din,
    output logic [1:0]  trim,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic [3:0]  fail_addr,
    output logic [3:0]  fail_bit,
    output logic        trim_reject,
    output logic        trim_no_guard
);

    // ---------------------------------------------------------------- constants
    localparam logic [1:0]  TRIM_DEFAULT = 2'b01;
    localparam logic [1:0]  TRIM_DEEPEST = 2'b11;
    localparam logic [15:0] FAR_COLUMN   = 16'h8000;
    localparam logic [15:0] ALL_COLUMNS  = 16'hFFFF;

    // A new code is held for 65 read cycles (1.3 us at 50 MHz) before its
    // first write. That is five time constants of the shallowest tap at
    // ss_cold (258 ns in unit_assist_ref), which leaves under 1 mV of a
    // 90 mV code step.
    localparam logic [6:0]  SETTLE_COUNT       = 7'd64;

    // The first code of a trim waits 100 cycles (2.0 us at 50 MHz). After
    // wake or power-up the tap starts at vdd and takes up to 1.59 us (80
    // cycles, fs_hot) to come within 2 mV of code 00, and 100 cycles leave
    // a quarter of that as margin.
    localparam logic [6:0]  FIRST_SETTLE_COUNT = 7'd99;

    // The last read is compared three rises after it is launched.
    localparam logic [6:0]  DRAIN_COUNT        = 7'd3;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        RUN,
        DRAIN
    } state_t;

    // One step is a pass over all 16 rows with one operation, or a read and
    // a write, per row.
    typedef struct packed {
        logic pair;
        logic down;
        logic first_write;
        logic first_inverse;
        logic second_inverse;
        logic last;
    } step_t;

    // ---------------------------------------------------------------- step tables
    function automatic step_t step_info(input logic trim_mode, input logic [2:0] step);
        step_info = '0;

        // pair, down, first_write, first_inverse, second_inverse, last
        if (!trim_mode) begin
            case (step)
                3'd0:    step_info = {1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0};
                3'd1:    step_info = {1'b1, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0};
                3'd2:    step_info = {1'b1, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0};
                3'd3:    step_info = {1'b1, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0};
                3'd4:    step_info = {1'b1, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0};
                default: step_info = {1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1};
            endcase
        end else begin
            case (step)
                3'd0:    step_info = {1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0};
                3'd1:    step_info = {1'b0, 1'b0, 1'b1, 1'b1, 1'b0, 1'b0};
                3'd2:    step_info = {1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0};
                3'd3:    step_info = {1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0};
                default: step_info = {1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1};
            endcase
        end
    endfunction

    function automatic logic [15:0] checkerboard(input logic [3:0] row);
        checkerboard = row[0] ? 16'h5555 : 16'hAAAA;
    endfunction

    function automatic logic [3:0] lowest_bit(input logic [15:0] bits);
        lowest_bit = 4'd0;
        for (int i = 15; i >= 0; i--)
            if (bits[i])
                lowest_bit = 4'(i);
    endfunction

    // ---------------------------------------------------------------- state
    state_t      state;
    logic        trim_mode;
    logic [2:0]  step;
    logic [3:0]  address;
    logic        second;
    logic [6:0]  wait_count;
    logic        code_fail;

    // read pipeline: launched, captured by the macro, sensed
    logic        issue_valid,   capture_valid,   sense_valid;
    logic        issue_inverse, capture_inverse, sense_inverse;
    logic [3:0]                 capture_addr,    sense_addr;
    logic [15:0] read_data;

    // ---------------------------------------------------------------- operation decode
    step_t       current;
    step_t       following;
    logic        op_write;
    logic        op_inverse;
    logic        row_last;
    logic [15:0] expected;
    logic [15:0] mismatch;

    assign current    = step_info(trim_mode, step);
    assign following  = step_info(trim_mode, step + 3'd1);
    assign op_write   = second ? 1'b1 : current.first_write;
    assign op_inverse = second ? current.second_inverse : current.first_inverse;
    assign row_last   = current.down ? (address == 4'd0) : (address == 4'd15);
    assign expected   = checkerboard(sense_addr) ^ {16{sense_inverse}};
    assign mismatch   = (read_data ^ expected) & (trim_mode ? FAR_COLUMN : ALL_COLUMNS);

    // ---------------------------------------------------------------- read data
    always_ff @(posedge clk)
        read_data <= dout;

    // ---------------------------------------------------------------- sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= IDLE;
            trim_mode       <= 1'b0;
            step            <= 3'd0;
            address         <= 4'd0;
            second          <= 1'b0;
            wait_count      <= 7'd0;
            code_fail       <= 1'b0;
            issue_valid     <= 1'b0;
            issue_inverse   <= 1'b0;
            capture_valid   <= 1'b0;
            capture_inverse <= 1'b0;
            capture_addr    <= 4'd0;
            sense_valid     <= 1'b0;
            sense_inverse   <= 1'b0;
            sense_addr      <= 4'd0;
            we              <= 1'b0;
            addr            <= 4'd0;
            din             <= 16'd0;
            trim            <= TRIM_DEFAULT;
            busy            <= 1'b0;
            done            <= 1'b0;
            fail            <= 1'b0;
            fail_addr       <= 4'd0;
            fail_bit        <= 4'd0;
            trim_reject     <= 1'b0;
            trim_no_guard   <= 1'b0;
        end else begin
            // read pipeline
            capture_valid   <= issue_valid;
            capture_inverse <= issue_inverse;
            capture_addr    <= addr;
            sense_valid     <= capture_valid;
            sense_inverse   <= capture_inverse;
            sense_addr      <= capture_addr;

            // compare
            if (sense_valid && mismatch != 16'd0) begin
                if (trim_mode)
                    code_fail <= 1'b1;
                else if (!fail) begin
                    fail      <= 1'b1;
                    fail_addr <= sense_addr;
                    fail_bit  <= lowest_bit(mismatch);
                end
            end

            // idle cycles are reads with nothing compared
            we          <= 1'b0;
            issue_valid <= 1'b0;

            case (state)
                IDLE: begin
                    if (start_march) begin
                        state     <= RUN;
                        trim_mode <= 1'b0;
                        step      <= 3'd0;
                        address   <= 4'd0;
                        second    <= 1'b0;
                        busy      <= 1'b1;
                        done      <= 1'b0;
                        fail      <= 1'b0;
                        fail_addr <= 4'd0;
                        fail_bit  <= 4'd0;
                    end else if (start_trim) begin
                        state         <= SETTLE;
                        trim_mode     <= 1'b1;
                        trim          <= 2'b00;
                        code_fail     <= 1'b0;
                        wait_count    <= FIRST_SETTLE_COUNT;
                        busy          <= 1'b1;
                        done          <= 1'b0;
                        trim_reject   <= 1'b0;
                        trim_no_guard <= 1'b0;
                    end
                end

                SETTLE: begin
                    if (wait_count == 7'd0) begin
                        state   <= RUN;
                        step    <= 3'd0;
                        address <= 4'd0;
                        second  <= 1'b0;
                    end else
                        wait_count <= wait_count - 7'd1;
                end

                RUN: begin
                    we            <= op_write;
                    addr          <= address;
                    din           <= checkerboard(address) ^ {16{op_inverse}};
                    issue_valid   <= !op_write;
                    issue_inverse <= op_inverse;

                    if (current.pair && !second)
                        second <= 1'b1;
                    else begin
                        second <= 1'b0;
                        if (!row_last)
                            address <= current.down ? address - 4'd1 : address + 4'd1;
                        else if (current.last) begin
                            state      <= DRAIN;
                            wait_count <= DRAIN_COUNT;
                        end else begin
                            step    <= step + 3'd1;
                            address <= following.down ? 4'd15 : 4'd0;
                        end
                    end
                end

                DRAIN: begin
                    if (wait_count != 7'd0)
                        wait_count <= wait_count - 7'd1;
                    else if (!trim_mode) begin
                        state <= IDLE;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                    end else if (!code_fail) begin
                        state <= IDLE;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                        if (trim == TRIM_DEEPEST)
                            trim_no_guard <= 1'b1;
                        else
                            trim <= trim + 2'd1;
                    end else if (trim == TRIM_DEEPEST) begin
                        state       <= IDLE;
                        busy        <= 1'b0;
                        done        <= 1'b1;
                        trim_reject <= 1'b1;
                        trim        <= TRIM_DEFAULT;
                    end else begin
                        state      <= SETTLE;
                        trim       <= trim + 2'd1;
                        code_fail  <= 1'b0;
                        wait_count <= SETTLE_COUNT;
                    end
                end
            endcase
        end
    end

endmodule
