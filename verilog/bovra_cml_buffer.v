// bovra_cml_buffer: HBT CML input buffer. outp follows inp and outn follows
// inn; the pair is legal only as a complement (inp ^ inn).
module bovra_cml_buffer (iovdd, iovss, vdd, vss, esd, bias, outp, outn, inp, inn);
  inout iovdd, iovss, vdd, vss, esd, bias;
  input inp, inn;
  output outp, outn;

  assign outp = inp;
  assign outn = inn;
endmodule
