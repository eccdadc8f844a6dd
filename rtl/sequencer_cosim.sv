// Sequencer wrapper for d_cosim

`timescale 1ns / 1ps

// The A-device lists every port most significant bit first. The outputs are
// split into bytes because ivlng stalls the simulation when more than eight
// bits of one output port are high.
module sequencer_cosim (
    input  logic [20:0] in,
    output logic [7:0]  sel_byte8,
    output logic [7:0]  sel_byte7,
    output logic [7:0]  sel_byte6,
    output logic [7:0]  sel_byte5,
    output logic [7:0]  sel_byte4,
    output logic [7:0]  sel_byte3,
    output logic [7:0]  sel_byte2,
    output logic [7:0]  sel_byte1,
    output logic [7:0]  control,
    output logic [7:0]  late
);

    // Inputs, first node first: code[3:0], n[13:0], rstb, phi2, phi1
    sequencer core (
        .phi1(in[0]),
        .phi2(in[1]),
        .rstb(in[2]),
        .n_pin(in[16:3]),
        .code_pin(in[20:17]),
        .sel({sel_byte8, sel_byte7, sel_byte6, sel_byte5, sel_byte4, sel_byte3, sel_byte2, sel_byte1}),
        .park(control[0]),
        .drive(late[0]),
        .trk1(control[1]),
        .trk2(control[2]),
        .share(control[3]),
        .trk1_late(late[1]),
        .trk2_late(late[2]),
        .share_late(late[3]),
        .share_done(late[4]),
        .code(control[7:4])
    );

    // Spare bits of the byte with drive, the late strobes and share_done
    assign late[7:5] = '0;

endmodule
