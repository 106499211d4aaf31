// Replays a recorded bitstream through iq_decimator and writes each I/Q pair as "i q"
`timescale 1ns / 1ps

module iq_replay;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic bit_in = 1'b0;
  logic signed [15:0] i_word;
  logic signed [15:0] q_word;
  logic valid;

  string bits_path;
  string out_path;
  string line;
  integer bits_file;
  integer out_file = 0;
  integer line_number = 0;
  integer bit_count = 0;
  integer length;

  // 20 MHz
  always #25 clk = ~clk;

  iq_decimator dut (
      .clk   (clk),
      .rst_n (rst_n),
      .bit_in(bit_in),
      .i_word(i_word),
      .q_word(q_word),
      .valid (valid)
  );

  // Words are read on the rising edge, before the decimator's own updates land
  always @(posedge clk) begin
    if (valid && out_file != 0) $fwrite(out_file, "%0d %0d\n", i_word, q_word);
  end

  initial begin
    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "iq_replay: no +bits=FILE given");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "iq_replay: no +out=FILE given");

    bits_file = $fopen(bits_path, "r");
    if (bits_file == 0) $fatal(1, "iq_replay: cannot read %s", bits_path);
    out_file = $fopen(out_path, "w");
    if (out_file == 0) $fatal(1, "iq_replay: cannot write %s", out_path);

    // Reset
    repeat (4) @(negedge clk);
    rst_n = 1'b1;

    // One bit per clock, changed on the falling edge
    while ($fgets(line, bits_file) != 0) begin
      line_number = line_number + 1;
      length = line.len();
      while (length > 0 && (line[length - 1] == "\n" || line[length - 1] == "\r"
                            || line[length - 1] == " "))
        length = length - 1;
      if (length != 1 || (line[0] != "0" && line[0] != "1"))
        $fatal(1, "iq_replay: %s line %0d is not 0 or 1", bits_path, line_number);
      bit_in = (line[0] == "1");
      bit_count = bit_count + 1;
      @(negedge clk);
    end
    if (bit_count == 0) $fatal(1, "iq_replay: %s holds no bits", bits_path);

    // Let the last pair reach the file
    repeat (2) @(negedge clk);
    $fclose(bits_file);
    $fclose(out_file);
    $finish;
  end

endmodule
