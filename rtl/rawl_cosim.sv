`timescale 1ns/1ps

// the icarus shim of d_cosim keeps each port in one 32-bit word and hangs on a wider one. dout is
// split in two ports for that reason, and because ports and bits are listed MSB first, the node
// list still runs from dout[40] to dout[0]
module rawl_cosim (
    input  logic [10:0]  din,
    output logic [40:32] dout_high,
    output logic [31:0]  dout_low
);

    logic [40:0] dout;

    assign {dout_high, dout_low} = dout;

    rawl_fsm fsm (
        .clk         (din[0]),
        .rst_n       (din[1]),
        .start       (din[2]),
        .cmp         (din[3]),
        .track       (din[4]),
        .short_start (din[5]),
        .upd_ack     (din[6]),
        .interval    (din[10:7]),
        .pua_on      (dout[6:0]),
        .pub_on      (dout[13:7]),
        .pdn_on      (dout[20:14]),
        .sense_pu    (dout[21]),
        .sense_pd    (dout[22]),
        .cmp_en      (dout[23]),
        .code_pu     (dout[29:24]),
        .code_pd     (dout[35:30]),
        .done        (dout[36]),
        .alarm       (dout[37]),
        .upd_req     (dout[38]),
        .busy        (dout[39]),
        .sat         (dout[40])
    );

endmodule
