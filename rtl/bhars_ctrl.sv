// BHARS controller

module bhars_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       we,
  input  logic       speed,
  input  logic [5:0] addr,
  input  logic [3:0] din,
  input  logic       rwl,
  input  logic       rwwl,
  output logic [3:0] row,
  output logic [1:0] col,
  output logic       wl_en,
  output logic       wwl_en,
  output logic       pre_n,
  output logic       rd,
  output logic       speed_q,
  output logic [3:0] din_q,
  output logic [3:0] din_qn
);

  logic       open;
  logic       en_q;
  logic       we_q;
  logic [5:0] addr_q;

  // Input latches
  bhars_ctrl_open u_open (.clk(clk), .pre_n(pre_n), .open(open));

  always_latch begin
    if (!rst_n)
      en_q = 1'b0;
    else if (open)
      en_q = en;
  end

  always_latch begin
    if (open) begin
      we_q    = we;
      speed_q = speed;
      addr_q  = addr;
      din_q   = din;
    end
  end

  // Access sequencing
  bhars_ctrl_precharge u_precharge (
    .clk(clk), .en_q(en_q), .rwl(rwl), .rwwl(rwwl), .pre_n(pre_n)
  );

  bhars_ctrl_wordline u_wordline (
    .clk(clk), .en_q(en_q), .pre_n(pre_n), .wl_en(wl_en)
  );

  bhars_ctrl_write u_write (.wl_en(wl_en), .we_q(we_q), .wwl_en(wwl_en));

  // Decoder and datapath outputs
  assign rd     = en_q & ~we_q;
  assign row    = addr_q[5:2];
  assign col    = addr_q[1:0];
  assign din_qn = ~din_q;

endmodule

// Latch gate
// The latches must stay closed until pre_n falls, which happens only after
// both replica lines are low, so that data and column hold under WWL.
(* keep_hierarchy *)
module bhars_ctrl_open (
  input  logic clk,
  input  logic pre_n,
  output logic open
);
  assign open = ~(clk | pre_n);
endmodule

// Precharge release
// Keep rwl and rwwl as direct inputs of the gate that drives pre_n, so that
// precharge cannot start while either replica far end is still high.
(* keep_hierarchy *)
module bhars_ctrl_precharge (
  input  logic clk,
  input  logic en_q,
  input  logic rwl,
  input  logic rwwl,
  output logic pre_n
);
  assign pre_n = (clk & en_q) | rwl | rwwl;
endmodule

// Word line enable
// Logically pre_n is redundant here. It is kept as a gate input in its own
// module so that synthesis cannot drop it, which makes wl_en wait for the
// precharge devices to turn off.
(* keep_hierarchy *)
module bhars_ctrl_wordline (
  input  logic clk,
  input  logic en_q,
  input  logic pre_n,
  output logic wl_en
);
  assign wl_en = clk & en_q & pre_n;
endmodule

// Write word line enable
(* keep_hierarchy *)
module bhars_ctrl_write (
  input  logic wl_en,
  input  logic we_q,
  output logic wwl_en
);
  assign wwl_en = wl_en & we_q;
endmodule
