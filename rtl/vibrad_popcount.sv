// Number of set bits in a 16-bit word.
module vibrad_popcount (
  input  logic [15:0] bits,
  output logic [4:0]  count
);

  logic [15:0] pairs, nibbles, bytes;

  // adder tree on bit fields
  assign pairs   = (bits & 16'h5555) + ((bits >> 1) & 16'h5555);
  assign nibbles = (pairs & 16'h3333) + ((pairs >> 2) & 16'h3333);
  assign bytes   = (nibbles & 16'h0F0F) + ((nibbles >> 4) & 16'h0F0F);
  assign count   = 5'(bytes[7:0] + bytes[15:8]);

endmodule
