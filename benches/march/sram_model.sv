// ============================================================================
// sram_model.sv  behavioural sram16x16 with a failure map
// ============================================================================

`timescale 1ns / 1ps

// The macro's sleep pin has no port here. The sequencer never drives it, so
// the model stands for a macro held awake.
module sram_model #(
    parameter real ACCESS_NS = 4.0,
    parameter real WINDOW_NS = 0.3
) (
    input  logic        clk,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic [1:0]  trim,
    input  logic        assist_dis,
    output logic [15:0] dout
);

    // ---------------------------------------------------------------- failure map
    // Six words a row and 16 rows a code: write, read and hold masks, each
    // followed by the value that the failing cells take.
    localparam int WORDS_PER_ROW  = 6;
    localparam int WORDS_PER_CODE = 16 * WORDS_PER_ROW;
    localparam int DEFAULT_CODE   = 1;

    logic [15:0] map_words [0:4 * WORDS_PER_CODE - 1];
    logic [15:0] cells     [0:15];
    int          violations;
    realtime     last_rise;
    realtime     last_change;

    function automatic logic [15:0] map_word(input logic [1:0] code, input logic [3:0] row, input int field);
        map_word = map_words[code * WORDS_PER_CODE + row * WORDS_PER_ROW + field];
    endfunction

    initial begin
        string path;
        int    file;

        if (!$value$plusargs("map=%s", path))
            $fatal(1, "sram_model: no +map given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "sram_model: cannot open %0s", path);
        $fclose(file);

        foreach (map_words[i])
            map_words[i] = 'x;
        $readmemh(path, map_words);
        foreach (map_words[i])
            if (^map_words[i] === 1'bx)
                $fatal(1, "sram_model: %0s is short or unreadable at word %0d", path, i);

        // power-up
        for (int row = 0; row < 16; row++)
            cells[row] = map_word(DEFAULT_CODE, row, 1);
        dout        = 'x;
        violations  = 0;
        last_rise   = -1.0e6;
        last_change = -1.0e6;
    end

    // ---------------------------------------------------------------- pin timing
    always @(we or addr or din or trim) begin
        if ($realtime - last_rise < WINDOW_NS) begin
            violations++;
            $display("sram_model: hold violation at %0.3f ns", $realtime);
        end
        last_change = $realtime;
    end

    // ---------------------------------------------------------------- access
    always @(posedge clk) begin
        logic [15:0] word;

        last_rise = $realtime;
        if ($realtime - last_change < WINDOW_NS) begin
            violations++;
            $display("sram_model: setup violation at %0.3f ns", $realtime);
        end
        if (assist_dis !== 1'b0) begin
            violations++;
            $display("sram_model: assist_dis is not low at %0.3f ns", $realtime);
        end

        // Reduction XOR is used because Icarus 13 gets $isunknown of a
        // concatenation wrong.
        if (^{we, addr, trim} === 1'bx) begin
            dout <= #(ACCESS_NS) 'x;
        end else if (we) begin
            for (int row = 0; row < 16; row++) begin
                if (row == addr)
                    cells[row] = (din & ~map_word(trim, row, 0)) | map_word(trim, row, 1);
                else
                    cells[row] = (cells[row] & ~map_word(trim, row, 4)) | map_word(trim, row, 5);
            end
        end else begin
            word        = (cells[addr] & ~map_word(trim, addr, 2)) | map_word(trim, addr, 3);
            cells[addr] = word;
            dout <= #(ACCESS_NS) word;
        end
    end

endmodule
