// test input for tests/model.test: a module that openvaf refuses (a contribution without its semicolon)
`include "disciplines.vams"

module ldo(vin, vss, vout, vsense, vref, ibias);
    inout vin, vss, vout, vsense, vref, ibias;
    electrical vin, vss, vout, vsense, vref, ibias;
    analog begin
        I(vin, vout) <+ V(vin, vout) / 1000.0
    end
endmodule
