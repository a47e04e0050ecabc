// ngspice takes one maximum step for a whole .tran, so a fine window inside a
// coarse run is bounded from within the circuit, for as long as V(on) is high

`include "disciplines.vams"

module step_bound(on);
    inout on;
    electrical on;

    parameter real bound = 50e-12 from (0:inf);

    analog begin
        if (V(on) > 0.5)
            $bound_step(bound);
    end
endmodule
