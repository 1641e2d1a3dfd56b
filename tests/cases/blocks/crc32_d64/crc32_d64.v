// CRC-32 (IEEE 802.3 polynomial 0x04C11DB7, no reflection) of 64 data bits
// in one step: the state advanced over d[63] first, down to d[0].
// The reference the routed XOR network is simulated against.
module crc32_d64 (crc, d, crc_next);
  input  [31:0] crc;
  input  [63:0] d;
  output [31:0] crc_next;
  reg    [31:0] c;
  integer i;
  always @* begin
    c = crc;
    for (i = 63; i >= 0; i = i - 1)
      c = {c[30:0], 1'b0} ^ ({32{c[31] ^ d[i]}} & 32'h04C11DB7);
  end
  assign crc_next = c;
endmodule
