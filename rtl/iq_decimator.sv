// Mixes the modulator bitstream down to I and Q at fs/4 and decimates each path by 25 with a
// sinc-cubed (third-order CIC) filter. The mixer multiplies the +-1 stream by 1, 0, -1, 0 for I and by
// 0, 1, 0, -1 for Q, so each path gets a signed sample on every other clock and zero in between.
// Three integrators run at fs and three combs at fs/25, and valid pulses for one clock with each new
// I/Q pair, which has a DC gain of 25^3 = 15625 (a 0 dBFS tone at fs/4 reads |I + jQ| = 7812.5).

`timescale 1ns / 1ps

module iq_decimator (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               bit_in,
    output logic signed [15:0] i_word,
    output logic signed [15:0] q_word,
    output logic               valid
);

  localparam int Ratio = 25;

  logic [1:0] phase;
  logic [4:0] count;
  logic       dump;

  logic signed [1:0] sample;
  logic signed [1:0] i_sample;
  logic signed [1:0] q_sample;

  // Mixer
  always_comb begin
    sample = bit_in ? 2'sd1 : -2'sd1;
    case (phase)
      2'd0:    begin i_sample = sample;  q_sample = 2'sd0;   end
      2'd1:    begin i_sample = 2'sd0;   q_sample = sample;  end
      2'd2:    begin i_sample = -sample; q_sample = 2'sd0;   end
      default: begin i_sample = 2'sd0;   q_sample = -sample; end
    endcase
  end

  // Mixer phase and decimation count
  assign dump = (count == 5'(Ratio - 1));

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      phase <= 2'd0;
      count <= 5'd0;
      valid <= 1'b0;
    end else begin
      phase <= phase + 2'd1;
      count <= dump ? 5'd0 : count + 5'd1;
      valid <= dump;
    end
  end

  sinc3_path i_path (
      .clk     (clk),
      .rst_n   (rst_n),
      .sample  (i_sample),
      .dump    (dump),
      .word    (i_word)
  );

  sinc3_path q_path (
      .clk     (clk),
      .rst_n   (rst_n),
      .sample  (q_sample),
      .dump    (dump),
      .word    (q_word)
  );

endmodule

// One sinc-cubed decimator path. The integrators are only 16 bits wide and wrap around. That is safe
// because a CIC output is exact in modulo arithmetic while the true result fits, and 25^3 times a
// +-1 input stays within +-15625.
module sinc3_path (
    input  logic               clk,
    input  logic               rst_n,
    input  logic signed [1:0]  sample,
    input  logic               dump,
    output logic signed [15:0] word
);

  logic signed [15:0] integrator1;
  logic signed [15:0] integrator2;
  logic signed [15:0] integrator3;

  logic signed [15:0] comb1_delay;
  logic signed [15:0] comb2_delay;
  logic signed [15:0] comb3_delay;

  logic signed [15:0] comb1;
  logic signed [15:0] comb2;
  logic signed [15:0] comb3;

  // Combs at the output rate
  always_comb begin
    comb1 = integrator3 - comb1_delay;
    comb2 = comb1 - comb2_delay;
    comb3 = comb2 - comb3_delay;
  end

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
      comb1_delay <= '0;
      comb2_delay <= '0;
      comb3_delay <= '0;
      word        <= '0;
    end else begin
      integrator1 <= integrator1 + 16'(sample);
      integrator2 <= integrator2 + integrator1;
      integrator3 <= integrator3 + integrator2;

      if (dump) begin
        comb1_delay <= integrator3;
        comb2_delay <= comb1;
        comb3_delay <= comb2;
        word        <= comb3;
      end
    end
  end

endmodule
