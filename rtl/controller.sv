// Access sequencer, leg decoder and power-down control of the SRAM macro.
// An access is taken at a rising edge while cs and ready are high, and its events then fall on the
// next three clock edges, so ready is back one half cycle before the fourth edge. The acceptance and
// power-down flops, the falling-edge phase flops and the two flops that steer half-period outputs run
// on the free clock. The other access flops load through a clock gate that opens at the accepting edge.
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
  // from rising-edge flops alone. This keeps the falling-edge flop out of the clock gate enables,
  // which otherwise had half a cycle to settle.
  assign idle   = ~(first_cycle | asleep | waking);
  assign accept = cs & idle;

  // free-running flops
  // write_access and half_q feed outputs that must settle within the high phase after the
  // accepting edge. On the gated clock its tree's insertion delay left no room at 45% high, so
  // they sit on clk and hold their value through D between accesses. Neither needs clearing
  // in power-down, because wl_en and precharge_off are low there.
  logic half_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first_cycle  <= 1'b0;
      asleep       <= 1'b0;
      waking       <= 1'b0;
      write_access <= 1'b0;
      half_q       <= 1'b0;
    end else begin
      first_cycle  <= accept;
      asleep       <= pd & (asleep | ~first_cycle & ~accept);
      waking       <= asleep & ~pd;
      write_access <= accept ? we : write_access;
      half_q       <= accept ? addr[0] : half_q;
    end
  end

  // access flops, loaded at the accepting edge
  logic       load_clock;
  logic       access_reset_n;
  logic [3:0] row_q;
  logic [7:0] dq_q;
  logic [6:0] leg_q;
  logic [1:0] wsel_q;
  logic [2:0] code;

  assign code = we ? wcode : rcode;

  sky130_fd_sc_hd__dlclkp_2 load_gate (.CLK(clk), .GATE(accept), .GCLK(load_clock));

  // The legs and column selects are cleared through their reset while asleep. Clearing them through
  // D at the entry edge raced the gated clock, which arrives 0.2 to 0.5 ns after clk, against asleep
  // and first_cycle changing at the same edge. With the reset, every D here comes from input pins.
  assign access_reset_n = rst_n & ~asleep;

  always_ff @(posedge load_clock or negedge access_reset_n) begin
    if (!access_reset_n) begin
      leg_q  <= '0;
      wsel_q <= 2'b00;
    end else begin
      leg_q  <= 7'((8'd1 << code) - 8'd1);  // thermometer, leg[i] = code > i
      wsel_q <= we ? (addr[0] ? 2'b10 : 2'b01) : 2'b00;
    end
  end

  always_ff @(posedge load_clock or negedge rst_n) begin
    if (!rst_n) begin
      row_q <= '0;
      dq_q  <= '0;
    end else begin
      row_q <= addr[4:1];
      dq_q  <= din;
    end
  end

  // falling-edge phase flops
  // precharge_off samples first_cycle at every falling edge, which is high at F0 only. It runs on
  // clk itself because a clock gate's delay in front of it left sae, rsel_n and ready short of the
  // next rising edge at 55% high. select_phase is an instantiated copy that carries the loads of
  // wl_en and rsel_n. The kit's only falling-edge flop with reset is dfrtn_1, which was too slow
  // with all eight loads, and synthesis would merge a copy written as RTL.
  logic select_phase;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) precharge_off <= 1'b0;
    else        precharge_off <= first_cycle;
  end

  sky130_fd_sc_hd__dfrtn_1 select_phase_flop (.CLK_N(clk), .D(first_cycle), .RESET_B(rst_n),
                                              .Q(select_phase));

  // output decode
  logic ready_d;
  logic wle_d;
  logic wde_d;
  logic sae_d;

  assign wle_d = first_cycle & precharge_off;
  assign wde_d = first_cycle & precharge_off & write_access;
  assign sae_d = precharge_off & ~first_cycle & ~write_access;

  // ready has a gate of its own, because synthesis shared it with the OR of wl_en.
  sky130_fd_sc_hd__nor4_1 ready_gate (.A(first_cycle), .B(precharge_off), .C(asleep), .D(waking),
                                      .Y(ready_d));

  assign row = row_q;
  assign dq  = dq_q;
  assign leg = leg_q;

  // output drivers
  // sae gets the largest buffer because its edge starts sensing. pre_n has the larger load (48
  // precharge gates) but no critical edge.
  sky130_fd_sc_hd__buf_2 ready_buffer     (.A(ready_d),       .X(ready));
  sky130_fd_sc_hd__buf_2 wle_buffer       (.A(wle_d),         .X(wle));
  sky130_fd_sc_hd__buf_2 clamp_buffer     (.A(asleep),        .X(clamp));
  sky130_fd_sc_hd__buf_4 dec_sleep_buffer (.A(asleep),        .X(dec_sleep));
  sky130_fd_sc_hd__buf_4 pre_n_buffer     (.A(precharge_off), .X(pre_n));

  // wl_en and rsel_n are decoded in their drivers, without a gate ahead of a buffer, so that they
  // settle within a 45% high or low phase. The sense lines are precharged only through the read
  // mux, so both rsel_n stay low whenever precharge is on. During an access only the other half
  // is cut off.
  sky130_fd_sc_hd__or2_2   wl_en_buffer   (.A(first_cycle), .B(select_phase), .X(wl_en));
  sky130_fd_sc_hd__o21ba_2 rsel_n1_buffer (.A1(first_cycle), .A2(select_phase), .B1_N(half_q),
                                           .X(rsel_n[1]));
  sky130_fd_sc_hd__o21a_2  rsel_n0_buffer (.A1(first_cycle), .A2(select_phase), .B1(half_q),
                                           .X(rsel_n[0]));

  sky130_fd_sc_hd__buf_4 wsel1_buffer     (.A(wsel_q[1]),     .X(wsel[1]));
  sky130_fd_sc_hd__buf_4 wsel0_buffer     (.A(wsel_q[0]),     .X(wsel[0]));
  sky130_fd_sc_hd__buf_4 wde_buffer       (.A(wde_d),         .X(wde));
  sky130_fd_sc_hd__buf_8 sae_buffer       (.A(sae_d),         .X(sae));

endmodule
