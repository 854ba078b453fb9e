// ============================================================================
// march_tb.sv  sequencer on the behavioural macro, one failure map
// ============================================================================

`timescale 1ns / 1ps

module march_tb;

    // ---------------------------------------------------------------- timing
    localparam real HALF_PERIOD_NS  = 10.0;
    localparam real LAUNCH_NS       = 1.0;
    localparam real RESET_AT_NS     = 7.0;
    localparam int  RESET_CYCLES    = 4;
    localparam int  TIMEOUT_CYCLES  = 2000;
    localparam int  WATCHDOG_CYCLES = 5000;

    // ---------------------------------------------------------------- signals
    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start_march;
    logic        start_trim;
    logic        dout_unknown = 1'b1;
    logic [15:0] seq_dout;

    logic        we;
    logic [3:0]  addr;
    logic [15:0] din;
    logic [1:0]  trim;
    logic        busy;
    logic        done;
    logic        fail;
    logic [3:0]  fail_addr;
    logic [3:0]  fail_bit;
    logic        trim_reject;
    logic        trim_no_guard;

    logic        macro_we;
    logic [3:0]  macro_addr;
    logic [15:0] macro_din;
    logic [1:0]  macro_trim;
    logic [15:0] macro_dout;

    int          trace;
    int          clock_count = 0;
    int          random_state;
    int          unknown_bits = 0;
    int          unknown_reads = 0;
    bit          counting = 1'b0;
    bit          tracing = 1'b0;
    bit          read_captured = 1'b0;

    logic [1:0]  held_code = 2'bxx;
    int          code_reads = 0;
    bit          trimming = 1'b0;
    bit          settling = 1'b0;
    string       waits = "";

    always #(HALF_PERIOD_NS) clk = ~clk;

    // ---------------------------------------------------------------- design
    march_seq dut (
        .clk           (clk),
        .rst_n         (rst_n),
        .start_march   (start_march),
        .start_trim    (start_trim),
        .dout          (seq_dout),
        .we            (we),
        .addr          (addr),
        .din           (din),
        .trim          (trim),
        .busy          (busy),
        .done          (done),
        .fail          (fail),
        .fail_addr     (fail_addr),
        .fail_bit      (fail_bit),
        .trim_reject   (trim_reject),
        .trim_no_guard (trim_no_guard)
    );

    // The sequencer's flip-flops switch at the rise in RTL, so the macro
    // sees its pins one clock-to-output delay later.
    assign #(LAUNCH_NS) macro_we   = we;
    assign #(LAUNCH_NS) macro_addr = addr;
    assign #(LAUNCH_NS) macro_din  = din;
    assign #(LAUNCH_NS) macro_trim = trim;

    assign seq_dout = dout_unknown ? 16'hxxxx : macro_dout;

    sram_model macro (
        .clk        (clk),
        .we         (macro_we),
        .addr       (macro_addr),
        .din        (macro_din),
        .trim       (macro_trim),
        .assist_dis (1'b0),
        .dout       (macro_dout)
    );

    // ---------------------------------------------------------------- monitors
    wire [35:0] outputs = {we, addr, din, trim, busy, done, fail, fail_addr, fail_bit,
                           trim_reject, trim_no_guard};

    always @(negedge clk)
        if (counting)
            foreach (outputs[i])
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    unknown_bits++;

    always @(posedge clk)
        read_captured = macro_we === 1'b0 && busy === 1'b1;

    always @(negedge clk)
        if (read_captured && ^macro_dout === 1'bx)
            unknown_reads++;

    always @(posedge clk)
        if (tracing && macro_we !== 1'b0)
            $fdisplay(trace, "w %0d %0d %04h", macro_trim, macro_addr, macro_din);

    // ---------------------------------------------------------------- code waits
    // Reads that the macro takes with each new code of a trim before the
    // code's first write, which is the time the tap has to settle.
    always @(posedge clk) begin
        if (macro_trim !== held_code) begin
            held_code  = macro_trim;
            code_reads = 0;
            settling   = trimming;
        end
        if (settling) begin
            if (macro_we === 1'b0)
                code_reads++;
            else begin
                if (waits != "")
                    waits = {waits, ","};
                waits    = {waits, $sformatf("%0d", code_reads)};
                settling = 1'b0;
            end
        end
    end

    // ---------------------------------------------------------------- watchdog
    always @(posedge clk) begin
        clock_count++;
        if (clock_count > WATCHDOG_CYCLES) begin
            $display("error watchdog: the testbench is still running after %0d cycles",
                     WATCHDOG_CYCLES);
            $finish;
        end
    end

    // ---------------------------------------------------------------- stimulus
    function automatic logic random_bit();
        case ($unsigned($random(random_state)) % 3)
            0:       return 1'b0;
            1:       return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    task automatic reset_test(input string name);
        @(posedge clk);
        #(RESET_AT_NS);
        rst_n        = 1'b0;
        counting     = 1'b1;
        dout_unknown = 1'b1;
        trimming     = 1'b0;

        repeat (RESET_CYCLES) begin
            @(posedge clk);
            #(LAUNCH_NS);
            start_march = random_bit();
            start_trim  = random_bit();
        end

        @(posedge clk);
        #(LAUNCH_NS);
        rst_n        = 1'b1;
        start_march  = 1'b0;
        start_trim   = 1'b0;
        dout_unknown = 1'b0;
        $display("result %0s trim=%0d busy=%0d done=%0d fail=%0d addr=%0d bit=%0d no_guard=%0d reject=%0d",
                 name, trim, busy, done, fail, fail_addr, fail_bit, trim_no_guard, trim_reject);
        repeat (2) @(posedge clk);
    endtask

    task automatic start(input string name, input bit trim_run);
        @(posedge clk);
        #(LAUNCH_NS);
        $fdisplay(trace, "begin %0s", name);
        waits    = "";
        trimming = trim_run;
        if (trim_run)
            start_trim = 1'b1;
        else
            start_march = 1'b1;
        @(posedge clk);
        #(LAUNCH_NS);
        start_march = 1'b0;
        start_trim  = 1'b0;
    endtask

    task automatic finish(input string name, input bit trim_run);
        int cycles = 0;
        while (done !== 1'b1) begin
            if (busy !== 1'b1)
                $display("error %0s: busy low before done in cycle %0d", name, cycles);
            if (cycles >= TIMEOUT_CYCLES) begin
                $display("error %0s: no done after %0d cycles", name, cycles);
                $finish;
            end
            @(posedge clk);
            #(LAUNCH_NS);
            cycles++;
        end
        if (busy !== 1'b0)
            $display("error %0s: busy high with done", name);
        trimming = 1'b0;
        if (waits == "")
            waits = "none";
        if (trim_run)
            $display("result %0s code=%0d no_guard=%0d reject=%0d waits=%0s cycles=%0d",
                     name, trim, trim_no_guard, trim_reject, waits, cycles);
        else
            $display("result %0s fail=%0d addr=%0d bit=%0d trim=%0d cycles=%0d",
                     name, fail, fail_addr, fail_bit, trim, cycles);
    endtask

    task automatic run(input string name, input bit trim_run);
        start(name, trim_run);
        finish(name, trim_run);
    endtask

    // ---------------------------------------------------------------- sequence
    initial begin
        string path;
        int    abort_cycles;

        if (!$value$plusargs("trace=%s", path))
            $fatal(1, "march_tb: no +trace given");
        trace = $fopen(path, "w");
        if (trace == 0)
            $fatal(1, "march_tb: cannot write %0s", path);
        if (!$value$plusargs("seed=%d", random_state))
            random_state = 1;

        start_march = 1'bx;
        start_trim  = 1'bx;
        repeat (2) @(posedge clk);

        reset_test("reset");
        tracing = 1'b1;

        // a trim straight after reset, as after power-up or wake
        if ($test$plusargs("trim_first")) begin
            run("trim", 1'b1);
            run("march_trimmed", 1'b0);
        end else begin
            run("march_default", 1'b0);
            run("trim", 1'b1);
            run("march_trimmed", 1'b0);
        end

        // reset in the middle of a trim
        if ($value$plusargs("abort=%d", abort_cycles)) begin
            start("trim_aborted", 1'b1);
            repeat (abort_cycles) @(posedge clk);
            reset_test("reset_midway");
            run("march_after_reset", 1'b0);
            run("trim_again", 1'b1);
        end

        $fdisplay(trace, "end");
        $fclose(trace);
        $display("unknown_bits %0d", unknown_bits);
        $display("unknown_reads %0d", unknown_reads);
        $display("model_violations %0d", macro.violations);
        $display("end");
        $finish;
    end

endmodule
