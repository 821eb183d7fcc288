// ============================================================================
// eurygain_ctrl.sv
// Serial test register, gain and test bus decode
// ============================================================================

`timescale 1ns / 1ps

module eurygain_ctrl (
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       csn,
    input  logic       sdi,
    input  logic [1:0] gain,
    output logic       sdo,
    output logic       short,
    output logic       sel_outp,
    output logic       sel_outp_n,
    output logic       sel_outn,
    output logic       sel_outn_n,
    output logic       sel_vcm,
    output logic       sel_vcm_n,
    output logic       buf_en,
    output logic       buf_en_n,
    output logic       fast,
    output logic       en1,
    output logic       en2,
    output logic       en4,
    output logic       lp1,
    output logic       lp2,
    output logic       lp3,
    output logic       trim0,
    output logic       trim1,
    output logic       trim2
);

    `include "eurygain_ctrl_map.svh"

    // count runs to one past a full frame and stops there
    localparam int CountBits = $clog2(ControlBits + 2);

    localparam logic [CountBits-1:0] FrameBits = CountBits'(ControlBits);
    localparam logic [CountBits-1:0] CountMax  = CountBits'(ControlBits + 1);

    logic [ControlBits-1:0] shift;
    logic [ControlBits-1:0] control;
    logic [CountBits-1:0]   count;
    logic                   armed;
    logic                   idle_n;
    logic [1:0]             code;
    logic [1:0]             bus_sel;
    logic [1:0]             lp;

    // ------------------------------------------------------------ shift in

    // armed is set while csn is high and restarts count at the first sclk of
    // a frame. count is never cleared by csn itself, so the capture on rising
    // csn does not race a clear. Every sclk flop uses the rising edge, which
    // leaves no half-cycle path.
    assign idle_n = rst_n & ~csn;

    always_ff @(posedge sclk or negedge idle_n) begin
        if (!idle_n) armed <= 1'b1;
        else         armed <= 1'b0;
    end

    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            shift <= '0;
            count <= '0;
        end else if (!csn) begin
            shift <= {shift[ControlBits-2:0], sdi};
            if (armed)                  count <= CountBits'(1);
            else if (count != CountMax) count <= count + 1'b1;
        end
    end

    // ------------------------------------------------------------ capture

    // A frame without sclk edges keeps count from the frame before. When that
    // was a full frame, shift still equals control, so the reload changes
    // nothing.
    always_ff @(posedge csn or negedge rst_n) begin
        if (!rst_n)                  control <= '0;
        else if (count == FrameBits) control <= shift;
    end

    // ------------------------------------------------------------ readback

    // The MSB sits on sdo from the falling csn, and each rising sclk moves on
    // one bit, to be sampled at the next rising edge.
    assign sdo = armed              ? control[ControlBits-1] :
                 count >= FrameBits ? 1'b0                   : control[FrameBits - 1'b1 - count];

    // ------------------------------------------------------------ decode

    assign fast    = control[FastMsb];
    assign code    = control[OvrEnMsb] ? control[OvrCodeMsb:OvrCodeLsb] : gain;
    assign bus_sel = control[BusSelMsb:BusSelLsb];
    assign short   = control[ShortMsb];
    assign lp      = control[LpMsb:LpLsb];

    assign en1 = |code;
    assign en2 = code[1];
    assign en4 = &code;

    // ------------------------------------------------------------ lowpass setting and trim

    // The setting adds diode groups on G3's bias line, so its decode is a
    // thermometer code. The trim field drives its switches as it is.
    assign lp1 = |lp;
    assign lp2 = lp[1];
    assign lp3 = &lp;

    assign {trim2, trim1, trim0} = control[LpTrimMsb:LpTrimLsb];

    // ------------------------------------------------------------ test bus selects

    // The transmission gates of the mux and the buffer's power-down take both
    // polarities, so each select leaves the register with its complement.
    assign sel_outp   = bus_sel == 2'd1;
    assign sel_outn   = bus_sel == 2'd2;
    assign sel_vcm    = bus_sel == 2'd3;
    assign buf_en     = bus_sel != 2'd0;

    assign sel_outp_n = ~sel_outp;
    assign sel_outn_n = ~sel_outn;
    assign sel_vcm_n  = ~sel_vcm;
    assign buf_en_n   = ~buf_en;

endmodule
