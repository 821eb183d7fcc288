// ============================================================================
// tb_eurygain_ctrl.sv
// Self-checking testbench of the test register
// ============================================================================

`timescale 1ns / 1ps

module tb_eurygain_ctrl;

    `include "eurygain_ctrl_map.svh"

    localparam real HalfPeriod = 500.0;
    localparam int  Bits       = ControlBits;

    typedef logic [ControlBits-1:0] word_t;

    logic       rst_n;
    logic       sclk;
    logic       csn;
    logic       sdi;
    logic [1:0] gain;

    logic       sdo, short, fast, en1, en2, en4;
    logic       sel_outp, sel_outp_n, sel_outn, sel_outn_n, sel_vcm, sel_vcm_n;
    logic       buf_en, buf_en_n;
    logic       lp1, lp2, lp3, trim0, trim1, trim2;

    int failures = 0;
    int checks   = 0;

    word_t expected = '0;
    word_t readback;

    eurygain_ctrl dut (
        .rst_n     (rst_n),
        .sclk      (sclk),
        .csn       (csn),
        .sdi       (sdi),
        .gain      (gain),
        .sdo       (sdo),
        .short     (short),
        .sel_outp  (sel_outp),
        .sel_outp_n(sel_outp_n),
        .sel_outn  (sel_outn),
        .sel_outn_n(sel_outn_n),
        .sel_vcm   (sel_vcm),
        .sel_vcm_n (sel_vcm_n),
        .buf_en    (buf_en),
        .buf_en_n  (buf_en_n),
        .fast      (fast),
        .en1       (en1),
        .en2       (en2),
        .en4       (en4),
        .lp1       (lp1),
        .lp2       (lp2),
        .lp3       (lp3),
        .trim0     (trim0),
        .trim1     (trim1),
        .trim2     (trim2)
    );

    // ------------------------------------------------------------ helpers

    task automatic check(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL at %t: %s", $realtime, what);
        end
    endtask

    // XOR reduction instead of $isunknown, which Icarus 13 gets wrong when
    // its operand holds a function call.
    function automatic logic known(input logic [31:0] value);
        return (^value) !== 1'bx;
    endfunction

    function automatic logic [18:0] outputs_word();
        return {fast, sel_outp, sel_outp_n, sel_outn, sel_outn_n, sel_vcm, sel_vcm_n,
                buf_en, buf_en_n, short, lp3, lp2, lp1, trim2, trim1, trim0, en4, en2, en1};
    endfunction

    // Word of the given field values, each placed at its position in the map
    function automatic word_t fields(input logic fast_bit, input logic [1:0] ovr_code,
                                     input logic ovr_en, input logic [1:0] bus_sel,
                                     input logic short_bit, input logic [1:0] lp,
                                     input logic [2:0] lp_trim);
        word_t value = '0;
        value[FastMsb]                = fast_bit;
        value[OvrCodeMsb:OvrCodeLsb]  = ovr_code;
        value[OvrEnMsb]               = ovr_en;
        value[BusSelMsb:BusSelLsb]    = bus_sel;
        value[ShortMsb]               = short_bit;
        value[LpMsb:LpLsb]            = lp;
        value[LpTrimMsb:LpTrimLsb]    = lp_trim;
        return value;
    endfunction

    // Bus selects and the lowpass thermometer written out per value rather
    // than decoded, so that a slip in the RTL's decode cannot repeat here.
    function automatic logic [7:0] bus_word(input logic [1:0] bus_sel);
        case (bus_sel)
            2'd0:    return 8'b0101_0101;
            2'd1:    return 8'b1001_0110;
            2'd2:    return 8'b0110_0110;
            default: return 8'b0101_1010;
        endcase
    endfunction

    function automatic logic [2:0] lowpass_word(input logic [1:0] lp);
        case (lp)
            2'd0:    return 3'b000;
            2'd1:    return 3'b001;
            2'd2:    return 3'b011;
            default: return 3'b111;
        endcase
    endfunction

    function automatic logic [18:0] decoded(input word_t control, input logic [1:0] pins);
        logic [1:0] code;
        code = control[OvrEnMsb] ? control[OvrCodeMsb:OvrCodeLsb] : pins;
        return {control[FastMsb], bus_word(control[BusSelMsb:BusSelLsb]), control[ShortMsb],
                lowpass_word(control[LpMsb:LpLsb]), control[LpTrimMsb:LpTrimLsb],
                code == 2'd3, code >= 2'd2, code >= 2'd1};
    endfunction

    task automatic check_outputs(input string what);
        check(known({sdo, outputs_word()}), {what, ": output is X or Z"});
        check(outputs_word() === decoded(expected, gain),
              $sformatf("%s: outputs %b, expected %b", what, outputs_word(), decoded(expected, gain)));
    endtask

    // One frame of any length, MSB first, with sdo sampled on each rising
    // sclk. sdi changes on falling sclk as a mode 0 master drives it.
    task automatic frame(input logic [31:0] value, input int bits);
        readback = 'x;
        #(HalfPeriod) csn = 1'b0;
        for (int i = bits - 1; i >= 0; i--) begin
            sdi = value[i];
            #(HalfPeriod) sclk = 1'b1;
            if (bits - 1 - i < Bits) readback[Bits - 1 - (bits - 1 - i)] = sdo;
            #(HalfPeriod) sclk = 1'b0;
        end
        #(HalfPeriod) csn = 1'b1;
        if (bits == Bits) expected = value[Bits-1:0];
        #(HalfPeriod);
    endtask

    task automatic write_and_read(input word_t value, input string what);
        word_t previous;
        previous = expected;
        frame(value, Bits);
        check(readback === previous,
              $sformatf("%s: sdo read %h during the write, expected %h", what, readback, previous));
        check_outputs(what);
    endtask

    // ------------------------------------------------------------ watchdog

    initial begin
        #(5_000_000);
        $display("failures = %0d", failures + 1);
        $fatal(1, "watchdog: sequence did not finish");
    end

    // ------------------------------------------------------------ sequence

    initial begin
        $timeformat(-9, 0, " ns", 12);

        // Reset from unknown inputs
        #(10);
        rst_n = 1'b0;
        sclk  = 1'b0;
        csn   = 1'b1;
        sdi   = 1'b0;
        gain  = 2'd0;
        #(90);
        check_outputs("in reset");
        check(sdo === 1'b0, "sdo in reset");
        check({lp3, lp2, lp1, trim2, trim1, trim0} === 6'b000000, "lowpass outputs in reset");
        #(HalfPeriod) rst_n = 1'b1;
        #(HalfPeriod);
        check_outputs("after reset");
`ifndef GATE_LEVEL
        check(known(dut.control), "control register unknown after reset");
`endif

        // Good frame
        write_and_read(12'hD6A, "frame D6A");
        check(fast === 1'b1 && sel_outp === 1'b1 && short === 1'b1 && buf_en === 1'b1,
              "frame D6A control bits");
        check({en4, en2, en1} === 3'b011, "frame D6A decodes ovr_code 2");
        check({lp3, lp2, lp1} === 3'b001 && {trim2, trim1, trim0} === 3'b010,
              "frame D6A sets lp 1 and trim 2");

        // Frames of the wrong length
        frame(32'h02A5, 11);
        check_outputs("11-bit frame discarded");
        check(readback[11:1] === 11'b1101_0110_101,
              $sformatf("sdo during 11-bit frame %b", readback[11:1]));

        frame(32'h1555, 13);
        check_outputs("13-bit frame discarded");
        check(readback === 12'hD6A, $sformatf("sdo during 13-bit frame %h", readback));

        frame(32'h0000, 1);
        check_outputs("1-bit frame discarded");

        frame(32'hFFFF, 16);
        check_outputs("16-bit frame discarded");

        // 28 bits would wrap a 4-bit counter back to 12
        frame(32'h0000_0000, 28);
        check_outputs("28-bit frame discarded");

        frame(32'h0000, 0);
        check_outputs("empty frame");

        // Readback of distinct patterns
        write_and_read(12'h5A5, "frame 5A5");
        write_and_read(12'hA5A, "frame A5A");
        write_and_read(12'h001, "frame 001");
        write_and_read(12'h800, "frame 800");
        frame(32'h0000, 0);
        check_outputs("empty frame after a good one");
        frame(32'h0000, Bits);
        check(readback === 12'h800, $sformatf("sdo read %h, expected 800", readback));

        // Each bit alone
        for (int bit_index = 0; bit_index < Bits; bit_index++) begin
            write_and_read(word_t'(1) << bit_index, $sformatf("bit %0d alone", bit_index));
        end

        // Override and decode at every code
        for (int pins = 0; pins < 4; pins++) begin
            gain = pins[1:0];
            for (int override = 0; override < 4; override++) begin
                write_and_read(fields(1'b0, override[1:0], 1'b1, 2'd0, 1'b0, 2'd0, 3'd0),
                               $sformatf("override %0d over pins %0d", override, pins));
                check({en4, en2, en1} === (override == 3 ? 3'b111 : override == 2 ? 3'b011 :
                                           override == 1 ? 3'b001 : 3'b000),
                      $sformatf("override %0d enables %b", override, {en4, en2, en1}));
                write_and_read(fields(1'b0, override[1:0], 1'b0, 2'd0, 1'b0, 2'd0, 3'd0),
                               $sformatf("pins %0d under unused override %0d", pins, override));
                check({en4, en2, en1} === (pins == 3 ? 3'b111 : pins == 2 ? 3'b011 :
                                           pins == 1 ? 3'b001 : 3'b000),
                      $sformatf("pins %0d enables %b", pins, {en4, en2, en1}));
            end
        end

        // Gain pins act without a frame
        gain = 2'd3;
        #(100) check_outputs("gain pins 3");
        gain = 2'd1;
        #(100) check_outputs("gain pins 1");

        // Test bus select, each code from every other
        for (int from = 0; from < 4; from++) begin
            for (int select = 0; select < 4; select++) begin
                write_and_read(fields(1'b0, 2'd0, 1'b0, from[1:0], 1'b0, 2'd0, 3'd0),
                               $sformatf("bus_sel %0d", from));
                write_and_read(fields(1'b0, 2'd0, 1'b0, select[1:0], 1'b0, 2'd0, 3'd0),
                               $sformatf("bus_sel %0d after %0d", select, from));
                check(buf_en === (select != 0) && buf_en_n === (select == 0),
                      $sformatf("buf_en at bus_sel %0d", select));
                check({sel_outp, sel_outn, sel_vcm} === {select == 1, select == 2, select == 3},
                      $sformatf("selects %b at bus_sel %0d", {sel_outp, sel_outn, sel_vcm}, select));
                check({sel_outp_n, sel_outn_n, sel_vcm_n} === ~{sel_outp, sel_outn, sel_vcm},
                      $sformatf("complements %b at bus_sel %0d",
                                {sel_outp_n, sel_outn_n, sel_vcm_n}, select));
            end
        end

        // Lowpass setting, each value from every other
        for (int from = 0; from < 4; from++) begin
            for (int setting = 0; setting < 4; setting++) begin
                write_and_read(fields(1'b0, 2'd0, 1'b0, 2'd0, 1'b0, from[1:0], 3'd0),
                               $sformatf("lp %0d", from));
                write_and_read(fields(1'b0, 2'd0, 1'b0, 2'd0, 1'b0, setting[1:0], 3'd0),
                               $sformatf("lp %0d after %0d", setting, from));
                check({lp3, lp2, lp1} === (setting == 3 ? 3'b111 : setting == 2 ? 3'b011 :
                                           setting == 1 ? 3'b001 : 3'b000),
                      $sformatf("thermometer %b at lp %0d", {lp3, lp2, lp1}, setting));
            end
        end

        // Trim at every value, -4 to +3, beside each lowpass setting
        for (int trim = -4; trim < 4; trim++) begin
            for (int setting = 0; setting < 4; setting++) begin
                write_and_read(fields(1'b0, 2'd0, 1'b0, 2'd0, 1'b0, setting[1:0], trim[2:0]),
                               $sformatf("trim %0d at lp %0d", trim, setting));
                check($signed({trim2, trim1, trim0}) == trim,
                      $sformatf("trim bits %b at trim %0d", {trim2, trim1, trim0}, trim));
            end
        end

        // Every field at once
        write_and_read(fields(1'b1, 2'd1, 1'b1, 2'd3, 1'b1, 2'd2, 3'b101), "every field set");
        check(fast === 1'b1 && sel_vcm === 1'b1 && short === 1'b1 && {en4, en2, en1} === 3'b001
              && {lp3, lp2, lp1} === 3'b011 && {trim2, trim1, trim0} === 3'b101,
              "every field set, outputs");

        // Reset in mid-frame
        write_and_read(12'hFFF, "frame FFF");
        #(HalfPeriod) csn = 1'b0;
        for (int i = 0; i < 4; i++) begin
            sdi = 1'b1;
            #(HalfPeriod) sclk = 1'b1;
            #(HalfPeriod) sclk = 1'b0;
        end
        rst_n = 1'b0;
        expected = '0;
        #(100);
        check_outputs("reset in mid-frame");
        check(sdo === 1'b0, "sdo after reset in mid-frame");
        check({lp3, lp2, lp1, trim2, trim1, trim0} === 6'b000000, "lowpass outputs after reset");
        for (int i = 0; i < Bits - 4; i++) begin
            #(HalfPeriod) sclk = 1'b1;
            #(HalfPeriod) sclk = 1'b0;
        end
        #(HalfPeriod) csn = 1'b1;
        #(HalfPeriod) rst_n = 1'b1;
        #(HalfPeriod);
        check_outputs("frame ended during reset");

        frame(32'h0000, 0);
        check_outputs("empty frame after reset");
        write_and_read(12'h3C5, "first frame after reset");

        // Result
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "test register bench failed");
        $finish;
    end

endmodule
