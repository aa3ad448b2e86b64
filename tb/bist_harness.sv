// rom_bist as the macro wires it, around the behavioural ROM
`timescale 1ns / 1ps

module bist_harness (
  input  logic       clk,
  input  logic       test,
  input  logic       rst_n,
  input  logic       margin,
  input  logic [5:0] a,
  input  logic [5:0] error_address,
  input  logic [3:0] error_mask,
  output logic [5:0] ba,
  output logic       done,
  output logic       pass,
  output logic [3:0] d,
  output logic       gated_clk
);

  logic [5:0] address;
  logic       bist_done;
  logic       bist_pass;

  // clock gate, address select and output gates of the macro (sg13g2_and2_1 with TEST)
  assign gated_clk = clk & test;
  assign address   = test ? ba : a;
  assign done      = bist_done & test;
  assign pass      = bist_pass & test;

  // TEST switches the self-test's supply, so its state is lost while TEST is low and stays
  // unknown after TEST returns, until the next reset
  always @(test) begin
    if (test !== 1'b1) begin
      force bist.ba      = 'x;
      force bist.running = 'x;
      force bist.misr    = 'x;
      force bist.done    = 'x;
      force bist.pass    = 'x;
    end else begin
      release bist.ba;
      release bist.running;
      release bist.misr;
      release bist.done;
      release bist.pass;
    end
  end

  rom_behavioural rom (
    .address,
    .margin,
    .error_address,
    .error_mask,
    .data(d)
  );

  rom_bist bist (
    .clk(gated_clk),
    .rst_n,
    .d,
    .ba,
    .done(bist_done),
    .pass(bist_pass)
  );

endmodule
