`include "constants.vams"
`include "disciplines.vams"

// didcot_rail behavioural model: a Miller-compensated three-stage loop
//
//   drive:   (c_drive + c_miller) dV/dt = i_tail tanh(gm (beta V(SENSE) - VREF) / i_tail)
//                                          - gm (V - v_rest) / a_first + c_miller dV(VOUT)/dt
//            gm = 2 pi f_unity c_miller / beta,  i_tail = slew_drive c_miller
//   gates:   dVsg/dt = slew tanh(2 pi f_pole (Vsg* - Vsg) / slew), one pole and one slew each
//            Vsg*_slave  = v_slave_rest + a_slave (v_rest - drive)
//            Vsg*_master = on (v_master_on + a_master (v_handover - drive)), on = 0 above v_handover
//   pass:    I = k (Vsg - Vt)^2 (1 + (VIN - VOUT - v_drop) / v_early) + g_supply (VIN - v_supply)
//   rail:    c_int, the divider from SENSE and the quiescent current from VIN
//
// The three poles are the dominant pole at drive (f_unity over the loop gain), the slave gate
// pole and the rail pole (the pass transconductance over the rail capacitance). The source-gate
// voltages are node voltages of the internal nodes slave_gate and master_gate.

module didcot_rail(VIN, VSS, VOUT, SENSE, VREF, EN, RANGE);
    inout VIN, VSS, VOUT, SENSE, VREF, EN, RANGE;
    electrical VIN, VSS, VOUT, SENSE, VREF, EN, RANGE;
    electrical drive, slave_gate, master_gate;

    // first stage
    parameter real beta = 5.0 / 9.0 from (0:1);
    parameter real f_unity = 1e6 from (0:inf);
    parameter real a_first = 1e3 from (0:inf);
    parameter real c_miller = 7.2e-12 from (0:inf);
    parameter real c_drive = 0.5e-12 from [0:inf);
    parameter real slew_drive = 1e6 from (0:inf);
    parameter real v_rest = 0.44;

    // gate drivers
    parameter real a_slave = 3 from (0:inf);
    parameter real v_slave_rest = 0.47;
    parameter real f_slave = 10e6 from (0:inf);
    parameter real slew_slave = 3e6 from (0:inf);
    parameter real v_handover = 0.41;
    parameter real v_master_on = 0.5;
    parameter real a_master = 4 from [0:inf);
    parameter real f_master = 1e6 from (0:inf);
    parameter real slew_master = 1.5e6 from (0:inf);

    // pass pair
    parameter real k_slave = 0.01 from (0:inf);
    parameter real v_threshold_slave = 0.37;
    parameter real k_master = 0.1 from (0:inf);
    parameter real v_threshold_master = 0.37;
    parameter real v_early = 10 from (0:inf);
    parameter real v_supply = 1.2 from (0:inf);
    parameter real g_supply = 0;

    // rail and supply
    parameter real c_int = 40e-12 from [0:inf);
    parameter real r_divider = 160e3 from (0:inf);
    parameter real i_quiescent = 40e-6 from [0:inf);

    real gm_input, i_tail, enable, full, error, below, on, slave_target, master_target, drop, pass;

    analog function real softplus;
        input x, width;
        real x, width;
        softplus = x > 0 ? x + width * ln(1 + exp(-x / width)) : width * ln(1 + exp(x / width));
    endfunction

    analog begin
        gm_input = `M_TWO_PI * f_unity * c_miller / beta;
        i_tail = slew_drive * (c_miller + c_drive);

        // EN and RANGE are CMOS levels in the VIN domain
        enable = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * V(VIN, VSS)) / 0.05));
        full = 0.5 * (1 + tanh((V(RANGE, VSS) - 0.5 * V(VIN, VSS)) / 0.05));

        // first stage into the Miller node
        error = beta * V(SENSE, VSS) - V(VREF, VSS);
        I(VSS, drive) <+ enable * i_tail * tanh(gm_input * error / i_tail);
        I(drive, VSS) <+ gm_input * (V(drive, VSS) - v_rest) / a_first;
        I(drive, VSS) <+ c_drive * ddt(V(drive, VSS));
        I(drive, VOUT) <+ c_miller * ddt(V(drive, VOUT));

        // gate drivers; the 1 fF scale only sets the units of the internal nodes
        below = v_handover - V(drive, VSS);
        on = 0.5 * (1 + tanh(below / 3m));
        slave_target = enable * softplus(v_slave_rest + a_slave * (v_rest - V(drive, VSS)), 0.02);
        master_target = enable * full * on * (v_master_on + a_master * softplus(below, 3m));
        I(slave_gate, VSS) <+ 1f * ddt(V(slave_gate, VSS));
        I(slave_gate, VSS) <+ -1f * slew_slave * tanh(`M_TWO_PI * f_slave * (slave_target - V(slave_gate, VSS)) / slew_slave);
        I(master_gate, VSS) <+ 1f * ddt(V(master_gate, VSS));
        I(master_gate, VSS) <+ -1f * slew_master * tanh(`M_TWO_PI * f_master * (master_target - V(master_gate, VSS)) / slew_master);

        // pass pair
        drop = V(VIN, VOUT);
        pass = k_slave * pow(softplus(V(slave_gate, VSS) - v_threshold_slave, 0.03), 2)
            + k_master * pow(softplus(V(master_gate, VSS) - v_threshold_master, 0.03), 2);
        I(VIN, VOUT) <+ pass * (1 + (drop - v_supply + 0.9) / v_early) * tanh(drop / 0.05);
        I(VIN, VOUT) <+ enable * g_supply * (V(VIN, VSS) - v_supply);

        // rail, divider and bias
        I(VOUT, VSS) <+ c_int * ddt(V(VOUT, VSS));
        I(SENSE, VSS) <+ V(SENSE, VSS) / r_divider;
        I(VIN, VSS) <+ enable * (i_quiescent - 0.9 / r_divider);
    end
endmodule
