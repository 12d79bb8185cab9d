// Adds a selected operand pair onto a shared bus and registers the bus.
module datapath (
    input  wire       clk,
    input  wire [3:0] a0,
    input  wire [3:0] a1,
    input  wire [3:0] a2,
    input  wire [2:0] select,        // one-hot, picks a0, a1 or a2
    input  wire [3:0] b,
    input  wire       accumulate,    // second operand is the register, not b
    input  wire       carry_in_n,
    input  wire [1:0] drive_n,       // bus enables, one low at a time
    input  wire       scan_enable,
    input  wire       scan_in,
    output wire [3:0] q,
    output wire       carry_out_n
);

    wire       clk_buffered;
    wire [3:0] first_n;
    wire [3:0] second_n;
    wire [3:0] sum_n;
    wire [3:1] carry_n;               // between slices
    wire [3:0] bus;

    // CLOCK
    sky130_fd_sc_hd__clkbuf_8 clock_buffer (.A(clk), .X(clk_buffered));

    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : slice

            // OPERANDS
            // Both operands leave the select inverted, and so does the carry-in port, because a full
            // adder on inverted inputs gives the inverted sum and carry.
            sky130_fd_sc_hd__a222oi_1 first_select (
                .A1(a0[i]), .A2(select[0]),
                .B1(a1[i]), .B2(select[1]),
                .C1(a2[i]), .C2(select[2]),
                .Y(first_n[i]));
            sky130_fd_sc_hd__mux2i_2 second_select (.A0(b[i]), .A1(q[i]), .S(accumulate), .Y(second_n[i]));

            // ADDER
            if (i == 0) begin : first_bit_adder
                sky130_fd_sc_hd__fa_1 adder (
                    .A(first_n[i]), .B(second_n[i]), .CIN(carry_in_n), .SUM(sum_n[i]), .COUT(carry_n[i + 1]));
            end else if (i == 3) begin : last_bit_adder
                sky130_fd_sc_hd__fa_1 adder (
                    .A(first_n[i]), .B(second_n[i]), .CIN(carry_n[i]), .SUM(sum_n[i]), .COUT(carry_out_n));
            end else begin : middle_bit_adder
                sky130_fd_sc_hd__fa_1 adder (
                    .A(first_n[i]), .B(second_n[i]), .CIN(carry_n[i]), .SUM(sum_n[i]), .COUT(carry_n[i + 1]));
            end

            // BUS
            sky130_fd_sc_hd__ebufn_4 sum_driver (.A(sum_n[i]), .TE_B(drive_n[0]), .Z(bus[i]));
            sky130_fd_sc_hd__ebufn_4 operand_driver (.A(second_n[i]), .TE_B(drive_n[1]), .Z(bus[i]));

            // REGISTER
            if (i == 0) begin : first_bit
                sky130_fd_sc_hd__sdfxtp_1 register (
                    .CLK(clk_buffered), .D(bus[i]), .SCD(scan_in), .SCE(scan_enable), .Q(q[i]));
            end else begin : later_bit
                sky130_fd_sc_hd__sdfxtp_1 register (
                    .CLK(clk_buffered), .D(bus[i]), .SCD(q[i - 1]), .SCE(scan_enable), .Q(q[i]));
            end
        end
    endgenerate

endmodule
