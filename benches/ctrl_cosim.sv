// ============================================================================
// ctrl_cosim.sv
// Test register on two vectors for ngspice d_cosim
// ============================================================================

`timescale 1ns / 1ps

module ctrl_cosim (
    input  wire [5:0]  pins,
    output wire [18:0] drives
);

    wire sel_outp_n;
    wire sel_outn_n;
    wire sel_vcm_n;
    wire buf_en_n;

    eurygain_ctrl ctrl (
        .rst_n      (pins[5]),
        .sclk       (pins[4]),
        .csn        (pins[3]),
        .sdi        (pins[2]),
        .gain       (pins[1:0]),
        .sdo        (),
        .short      (drives[18]),
        .sel_outp   (drives[17]),
        .sel_outp_n (sel_outp_n),
        .sel_outn   (drives[15]),
        .sel_outn_n (sel_outn_n),
        .sel_vcm    (drives[13]),
        .sel_vcm_n  (sel_vcm_n),
        .buf_en     (drives[11]),
        .buf_en_n   (buf_en_n),
        .fast       (drives[9]),
        .en1        (drives[8]),
        .en2        (drives[7]),
        .en4        (drives[6]),
        .lp1        (drives[5]),
        .lp2        (drives[4]),
        .lp3        (drives[3]),
        .trim0      (drives[2]),
        .trim1      (drives[1]),
        .trim2      (drives[0])
    );

    // sdo stays inside: each change of a d_cosim output between two time
    // points truncates the analog step, and the tester never reads sdo.

    // ngspice's operating point sees every d_cosim output at 0, because
    // Icarus starts only with the transient. The four outputs that reset
    // sets high leave here inverted, and the netlist inverts them back, so
    // the operating point is the reset state at code 0.
    assign drives[16] = ~sel_outp_n;
    assign drives[14] = ~sel_outn_n;
    assign drives[12] = ~sel_vcm_n;
    assign drives[10] = ~buf_en_n;

endmodule
