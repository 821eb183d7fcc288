// ============================================================================
// tb_eurygain_ctrl.sv
// Self-checking testbench of the test register
// ============================================================================

`timescale 1ns / 1ps

module tb_eurygain_ctrl;

    localparam real HalfPeriod = 500.0;

    logic       rst_n;
    logic       sclk;
    logic       csn;
    logic       sdi;
    logic [1:0] gain;

    logic       sdo, short, fast, en1, en2, en4;
    logic       sel_outp, sel_outp_n, sel_outn, sel_outn_n, sel_vcm, sel_vcm_n;
    logic       buf_en, buf_en_n;

    int failures = 0;
    int checks   = 0;

    logic [7:0] expected = 8'h00;
    logic [7:0] readback;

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
        .en4       (en4)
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
    function automatic logic known(input logic [15:0] value);
        return (^value) !== 1'bx;
    endfunction

    function automatic logic [12:0] outputs_word();
        return {fast, sel_outp, sel_outp_n, sel_outn, sel_outn_n, sel_vcm, sel_vcm_n,
                buf_en, buf_en_n, short, en4, en2, en1};
    endfunction

    // Bus selects written out per code rather than decoded, so that a slip in
    // the RTL's decode cannot repeat here.
    function automatic logic [7:0] bus_word(input logic [1:0] bus_sel);
        case (bus_sel)
            2'd0:    return 8'b0101_0101;
            2'd1:    return 8'b1001_0110;
            2'd2:    return 8'b0110_0110;
            default: return 8'b0101_1010;
        endcase
    endfunction

    function automatic logic [12:0] decoded(input logic [7:0] control, input logic [1:0] pins);
        logic [1:0] code;
        code = control[4] ? control[6:5] : pins;
        return {control[7], bus_word(control[3:2]), control[1],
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
            if (bits - 1 - i < 8) readback[7 - (bits - 1 - i)] = sdo;
            #(HalfPeriod) sclk = 1'b0;
        end
        #(HalfPeriod) csn = 1'b1;
        if (bits == 8) expected = value[7:0];
        #(HalfPeriod);
    endtask

    task automatic write_and_read(input logic [7:0] value, input string what);
        logic [7:0] previous;
        previous = expected;
        frame(value, 8);
        check(readback === previous,
              $sformatf("%s: sdo read %h during the write, expected %h", what, readback, previous));
        check_outputs(what);
    endtask

    // ------------------------------------------------------------ watchdog

    initial begin
        #(2_000_000);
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
        #(HalfPeriod) rst_n = 1'b1;
        #(HalfPeriod);
        check_outputs("after reset");
`ifndef GATE_LEVEL
        check(known(dut.control), "control register unknown after reset");
`endif

        // Good frame
        write_and_read(8'hD6, "frame D6");
        check(fast === 1'b1 && sel_outp === 1'b1 && short === 1'b1 && buf_en === 1'b1,
              "frame D6 control bits");
        check({en4, en2, en1} === 3'b011, "frame D6 decodes ovr_code 2");

        // Frames of the wrong length
        frame(32'h002A, 7);
        check_outputs("7-bit frame discarded");
        check(readback[7:1] === 7'b1101011, $sformatf("sdo during 7-bit frame %b", readback[7:1]));

        frame(32'h0155, 9);
        check_outputs("9-bit frame discarded");
        check(readback === 8'hD6, $sformatf("sdo during 9-bit frame %h", readback));

        frame(32'h0000, 1);
        check_outputs("1-bit frame discarded");

        frame(32'hFFFF, 16);
        check_outputs("16-bit frame discarded");

        // 24 bits would wrap a 4-bit counter back to 8
        frame(32'h0000_0000, 24);
        check_outputs("24-bit frame discarded");

        frame(32'h0000, 0);
        check_outputs("empty frame");

        // Readback of distinct patterns
        write_and_read(8'h5A, "frame 5A");
        write_and_read(8'hA5, "frame A5");
        write_and_read(8'h01, "frame 01");
        write_and_read(8'h80, "frame 80");
        frame(32'h0000, 0);
        check_outputs("empty frame after a good one");
        frame(32'h0000, 8);
        check(readback === 8'h80, $sformatf("sdo read %h, expected 80", readback));

        // Override and decode at every code
        for (int pins = 0; pins < 4; pins++) begin
            gain = pins[1:0];
            for (int override = 0; override < 4; override++) begin
                write_and_read({1'b0, override[1:0], 1'b1, 4'b0000},
                               $sformatf("override %0d over pins %0d", override, pins));
                check({en4, en2, en1} === (override == 3 ? 3'b111 : override == 2 ? 3'b011 :
                                           override == 1 ? 3'b001 : 3'b000),
                      $sformatf("override %0d enables %b", override, {en4, en2, en1}));
                write_and_read({1'b0, override[1:0], 1'b0, 4'b0000},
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
                write_and_read({4'b0000, from[1:0], 2'b00}, $sformatf("bus_sel %0d", from));
                write_and_read({4'b0000, select[1:0], 2'b00},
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

        // Spare bit drives nothing
        write_and_read(8'h01, "spare set");
        check(outputs_word() === decoded(8'h00, gain), "spare bit reaches an output");

        // Reset in mid-frame
        write_and_read(8'hFF, "frame FF");
        #(HalfPeriod) csn = 1'b0;
        for (int i = 0; i < 4; i++) begin
            sdi = 1'b1;
            #(HalfPeriod) sclk = 1'b1;
            #(HalfPeriod) sclk = 1'b0;
        end
        rst_n = 1'b0;
        expected = 8'h00;
        #(100);
        check_outputs("reset in mid-frame");
        check(sdo === 1'b0, "sdo after reset in mid-frame");
        for (int i = 0; i < 4; i++) begin
            #(HalfPeriod) sclk = 1'b1;
            #(HalfPeriod) sclk = 1'b0;
        end
        #(HalfPeriod) csn = 1'b1;
        #(HalfPeriod) rst_n = 1'b1;
        #(HalfPeriod);
        check_outputs("frame ended during reset");

        frame(32'h0000, 0);
        check_outputs("empty frame after reset");
        write_and_read(8'h3C, "first frame after reset");

        // Result
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "test register bench failed");
        $finish;
    end

endmodule
