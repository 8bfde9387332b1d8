// Access sequencer, leg decoder and power-down control of the SRAM macro.
// An access is taken at a rising edge while cs and ready are high, and its events then fall on the
// next three clock edges, so ready is back one half cycle before the fourth edge. first_cycle and
// the precharge_off latch run on the free clock. The access flops load through clock gates that
// open at the accepting edge, and the power-down flops through a gate that opens while pd or
// either of them is high.
module controller (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cs,
  input  logic       we,
  input  logic [4:0] addr,
  input  logic [7:0] din,
  input  logic [2:0] rcode,
  input  logic [2:0] wcode,
  input  logic       pd,
  output logic       ready,
  output logic [3:0] row,
  output logic       wle,
  output logic [6:0] leg,
  output logic       wl_en,
  output logic       clamp,
  output logic       dec_sleep,
  output logic       pre_n,
  output logic [1:0] rsel_n,
  output logic [1:0] wsel,
  output logic       wde,
  output logic [7:0] dq,
  output logic       sae
);

  // first_cycle is high from the accepting edge to the next rising edge, and precharge_off from the
  // falling edge after it to the following falling edge
  logic first_cycle;
  logic precharge_off;
  logic asleep;
  logic waking;
  logic write_access;
  logic idle;
  logic accept;

  // At a rising edge precharge_off is high only together with first_cycle, so acceptance is decided
  // from rising-edge flops alone. This keeps the precharge_off latch out of the clock gate enables,
  // which otherwise had half a cycle to settle.
  assign idle   = ~(first_cycle | asleep | waking);
  assign accept = cs & idle;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) first_cycle <= 1'b0;
    else        first_cycle <= accept;
  end

  // power-down flops
  // With pd, asleep and waking all low, both flops would load 0 over 0, so their gate stays shut.
  logic sleep_clock;

  sky130_fd_sc_hd__dlclkp_1 sleep_gate (.CLK(clk), .GATE(pd | asleep | waking), .GCLK(sleep_clock));

  always_ff @(posedge sleep_clock or negedge rst_n) begin
    if (!rst_n) begin
      asleep <= 1'b0;
      waking <= 1'b0;
    end else begin
      asleep <= pd & (asleep | ~first_cycle & ~accept);
      waking <= asleep & ~pd;
    end
  end

  // access flops, loaded at the accepting edge
  // The legs are decoded from the binary code of the access, so that a change between the read and
  // the write code turns over three flops and not seven. The data flops load on writes only, because
  // the write drivers read dq only while wde is high. Their gate sits behind the load gate, so that
  // it sees the clock only at an accepting edge.
  logic       load_clock;
  logic       data_clock;
  logic       access_reset_n;
  logic [3:0] row_q;
  logic [7:0] dq_q;
  logic [2:0] code_q;
  logic       half_q;

  sky130_fd_sc_hd__dlclkp_4 load_gate (.CLK(clk), .GATE(accept), .GCLK(load_clock));
  sky130_fd_sc_hd__dlclkp_1 data_gate (.CLK(load_clock), .GATE(we), .GCLK(data_clock));

  // The code, the access kind and the half select are cleared through their reset while asleep,
  // which clears the legs and the column selects. Clearing them through D at the entry edge raced
  // the gated clock, which arrives 0.2 to 0.5 ns after clk, against asleep and first_cycle
  // changing at the same edge. With the reset, every D here comes from input pins.
  assign access_reset_n = rst_n & ~asleep;

  always_ff @(posedge load_clock or negedge access_reset_n) begin
    if (!access_reset_n) begin
      write_access <= 1'b0;
      half_q       <= 1'b0;
    end else begin
      write_access <= we;
      half_q       <= addr[0];
    end
  end

  // The code flops are instantiated for their inverted outputs, which the OR-type legs decode from
  // with NAND gates. An OR gate's falling edge took up to 1.4 ns at ss_n40C_1v60.
  logic [2:0] code;
  logic [2:0] code_n;

  assign code = we ? wcode : rcode;

  sky130_fd_sc_hd__dfrbp_1 code_flop0 (.CLK(load_clock), .D(code[0]), .RESET_B(access_reset_n),
                                       .Q(code_q[0]), .Q_N(code_n[0]));
  sky130_fd_sc_hd__dfrbp_1 code_flop1 (.CLK(load_clock), .D(code[1]), .RESET_B(access_reset_n),
                                       .Q(code_q[1]), .Q_N(code_n[1]));
  sky130_fd_sc_hd__dfrbp_1 code_flop2 (.CLK(load_clock), .D(code[2]), .RESET_B(access_reset_n),
                                       .Q(code_q[2]), .Q_N(code_n[2]));

  always_ff @(posedge load_clock or negedge rst_n) begin
    if (!rst_n) row_q <= '0;
    else        row_q <= addr[4:1];
  end

  always_ff @(posedge data_clock or negedge rst_n) begin
    if (!rst_n) dq_q <= '0;
    else        dq_q <= din;
  end

  // precharge_off
  // A latch open while the clock is low holds first_cycle from the falling edge after the accepting
  // edge to the next falling edge, as a falling-edge flop would. It needs no clock gate, so it costs
  // less than a gated flop and its clock comes without a gate's delay. first_cycle changes only a
  // clock-to-output delay after the rising edge that closes the latch.
  sky130_fd_sc_hd__dlrtn_2 precharge_latch (.GATE_N(clk), .D(first_cycle), .RESET_B(rst_n),
                                            .Q(precharge_off));

  // output decode
  logic ready_d;
  logic sae_d;

  assign sae_d = precharge_off & ~first_cycle & ~write_access;

  // ready has a gate of its own, because synthesis shared it with the OR of wl_en.
  sky130_fd_sc_hd__nor4_1 ready_gate (.A(first_cycle), .B(precharge_off), .C(asleep), .D(waking),
                                      .Y(ready_d));

  assign row = row_q;
  assign dq  = dq_q;

  // output drivers
  // sae gets the largest buffer because its edge starts sensing. pre_n has the larger load (48
  // precharge gates) but no critical edge.
  sky130_fd_sc_hd__buf_2 ready_buffer     (.A(ready_d),       .X(ready));
  sky130_fd_sc_hd__buf_2 clamp_buffer     (.A(asleep),        .X(clamp));
  sky130_fd_sc_hd__buf_4 dec_sleep_buffer (.A(asleep),        .X(dec_sleep));
  sky130_fd_sc_hd__buf_4 pre_n_buffer     (.A(precharge_off), .X(pre_n));

  // wl_en, rsel_n, wle, wde and wsel are decoded in their drivers, without a gate ahead of a
  // buffer, so that they settle within a 45% high or low phase. The sense lines are precharged
  // only through the read mux, so both rsel_n stay low whenever precharge is on. During an access
  // only the other half is cut off.
  sky130_fd_sc_hd__or2_2   wl_en_buffer   (.A(first_cycle), .B(precharge_off), .X(wl_en));
  sky130_fd_sc_hd__o21ba_2 rsel_n1_buffer (.A1(first_cycle), .A2(precharge_off), .B1_N(half_q),
                                           .X(rsel_n[1]));
  sky130_fd_sc_hd__o21a_2  rsel_n0_buffer (.A1(first_cycle), .A2(precharge_off), .B1(half_q),
                                           .X(rsel_n[0]));
  sky130_fd_sc_hd__and2_4  wle_buffer     (.A(first_cycle), .B(precharge_off), .X(wle));
  sky130_fd_sc_hd__and3_4  wde_buffer     (.A(first_cycle), .B(precharge_off), .C(write_access),
                                           .X(wde));

  sky130_fd_sc_hd__and2_4  wsel1_buffer   (.A(write_access), .B(half_q), .X(wsel[1]));
  sky130_fd_sc_hd__and2b_4 wsel0_buffer   (.A_N(half_q), .B(write_access), .X(wsel[0]));
  sky130_fd_sc_hd__buf_8   sae_buffer     (.A(sae_d),       .X(sae));

  // thermometer, leg[i] = code > i
  // Each leg is decoded in its own driver, so that the legs settle within a 45% high phase.
  sky130_fd_sc_hd__nand3_2 leg0_buffer    (.A(code_n[0]), .B(code_n[1]), .C(code_n[2]), .Y(leg[0]));
  sky130_fd_sc_hd__nand2_2 leg1_buffer    (.A(code_n[1]), .B(code_n[2]), .Y(leg[1]));
  sky130_fd_sc_hd__a21o_2  leg2_buffer    (.A1(code_q[0]), .A2(code_q[1]), .B1(code_q[2]), .X(leg[2]));
  sky130_fd_sc_hd__buf_2   leg3_buffer    (.A(code_q[2]), .X(leg[3]));
  sky130_fd_sc_hd__o21a_2  leg4_buffer    (.A1(code_q[0]), .A2(code_q[1]), .B1(code_q[2]), .X(leg[4]));
  sky130_fd_sc_hd__and2_2  leg5_buffer    (.A(code_q[1]), .B(code_q[2]), .X(leg[5]));
  sky130_fd_sc_hd__and3_2  leg6_buffer    (.A(code_q[0]), .B(code_q[1]), .C(code_q[2]), .X(leg[6]));

endmodule
