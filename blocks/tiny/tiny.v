// Two 4-bit sources and a parking driver share one 4-bit three-state bus, and one bus bit is picked out.
module tiny (a, b, select, enable, pick, y, picked);
    input  [3:0] a;
    input  [3:0] b;
    input        select;
    input        enable;
    input  [1:0] pick;
    output [3:0] y;
    output       picked;

    wire [3:0] bus;
    wire one, zero;
    wire select_n;
    wire off_a, off_b;
    wire off_a_buffered, off_b_buffered, enable_buffered;
    wire a0_n;

    // CONSTANTS
    culvert_tiehi tie_one (.L_HI(one));
    culvert_tielo tie_zero (.L_LO(zero));

    // ENABLE DECODE
    // Source a drives while enable = 1 and select = 0, source b while enable = 1
    // and select = 1, and the parking driver pulls the bus low while enable = 0.
    culvert_inv_2  select_inverter (.A(select), .Y(select_n));
    culvert_mux2_1 off_a_mux (.A0(one), .A1(select), .S(enable), .X(off_a));
    culvert_mux2p_1 off_b_mux (.A0(one), .A1(select_n), .S(enable), .X(off_b));
    culvert_buf_4  off_a_buffer (.A(off_a), .X(off_a_buffered));
    culvert_buf_4  off_b_buffer (.A(off_b), .X(off_b_buffered));
    // The parking drivers' enable comes through the select input of a strong mux.
    culvert_mux2_4 enable_buffer (.A0(zero), .A1(one), .S(enable), .X(enable_buffered));

    // BUS DRIVERS
    // Bit 0 of source a goes through an inverting driver, which shares bus[0] with two buffers.
    culvert_inv_2   a0_inverter (.A(a[0]), .Y(a0_n));
    culvert_einvn_8 drive_a0 (.A(a0_n), .TE_B(off_a_buffered), .Z(bus[0]));
    culvert_ebufn_4 drive_a1 (.A(a[1]), .TE_B(off_a_buffered), .Z(bus[1]));
    culvert_ebufn_4 drive_a2 (.A(a[2]), .TE_B(off_a_buffered), .Z(bus[2]));
    culvert_ebufn_4 drive_a3 (.A(a[3]), .TE_B(off_a_buffered), .Z(bus[3]));

    culvert_ebufn_4 drive_b0 (.A(b[0]), .TE_B(off_b_buffered), .Z(bus[0]));
    culvert_ebufn_4 drive_b1 (.A(b[1]), .TE_B(off_b_buffered), .Z(bus[1]));
    culvert_ebufn_4 drive_b2 (.A(b[2]), .TE_B(off_b_buffered), .Z(bus[2]));
    culvert_ebufn_4 drive_b3 (.A(b[3]), .TE_B(off_b_buffered), .Z(bus[3]));

    culvert_ebufn_4 park0 (.A(zero), .TE_B(enable_buffered), .Z(bus[0]));
    culvert_ebufn_4 park1 (.A(zero), .TE_B(enable_buffered), .Z(bus[1]));
    culvert_ebufn_4 park2 (.A(zero), .TE_B(enable_buffered), .Z(bus[2]));
    culvert_ebufn_4 park3 (.A(zero), .TE_B(enable_buffered), .Z(bus[3]));

    // OUTPUT BUFFERS
    culvert_buf_4 output0 (.A(bus[0]), .X(y[0]));
    culvert_buf_4 output1 (.A(bus[1]), .X(y[1]));
    culvert_buf_4 output2 (.A(bus[2]), .X(y[2]));
    culvert_buf_4 output3 (.A(bus[3]), .X(y[3]));

    // BIT PICKER
    culvert_mux4_1 bit_picker (.A0(bus[0]), .A1(bus[1]), .A2(bus[2]), .A3(bus[3]), .S0(pick[0]), .S1(pick[1]),
                               .X(picked));
endmodule
