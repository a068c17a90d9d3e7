// test input for tests/model.test: six ports that only divide, with no loop, so the benches' measures find nothing to print
`include "disciplines.vams"

module ldo(vin, vss, vout, vsense, vref, ibias);
    inout vin, vss, vout, vsense, vref, ibias;
    electrical vin, vss, vout, vsense, vref, ibias;
    analog begin
        I(vin, vout) <+ V(vin, vout) / 1e6;
        I(vsense, vss) <+ V(vsense, vss) / 1e6;
        I(vin, ibias) <+ V(vin, ibias) / 1e6;
    end
endmodule
