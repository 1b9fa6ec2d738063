// -----------------------------------------------------------------------------
// gh_th_diff.va               behavioural model of the differential track-and-hold
// -----------------------------------------------------------------------------
//
// The pins of cells/gh_th_diff.spice, then the switch's and the dummy's gate
// nets, which va/gh_th_diff.spice leaves inside its subcircuit as gate and
// gate_dummy, where the block has them, so that a bench can probe them as it
// probes the block's. Each side tracks its input through the
// conductance of an nMOS switch whose gate follows phi as a ramp of the given
// edge time, bent as the block's gate is (design review TR1), so the
// sampling instant is that of the ramp crossing vin + Vth(vin) and the time
// constant of the track depends on the input. The
// hold node integrates the switch current on chold (ddt), because the
// installed openvaf leaves an event-controlled hold without effect. When the
// dummy's gate follows phid up, each side takes half the differential
// pedestal, a cubic in the held difference fitted to make study-pedestal,
// with the sign of its side. Each input couples onto each hold node through
// the four feed-through capacitances of the extraction, each hold node leaks
// through gleak to vss at the rate of the still-input droop run, and vdd
// draws the mean supply current and the bias current through rbias.
//
// Noise: the switch's channel noise 4 k T g serves .noise, which gives kT/C
// on chold in track. ngspice gives white_noise nothing in .tran, where the
// bench's trnoise sources drive the model as they drive the block.
//
// The defaults are those of tt_27; va/params.tcl gives them and those of the
// other corners with their sources, and tests/va/ holds the model against
// the extracted block (grainhold Verilog-A Model).

`include "constants.vams"
`include "disciplines.vams"

module gh_th_diff(inp, inn, outp, outn, phi, phid, ibias, vdd, vss, gate, dummy);
    inout inp, inn, outp, outn, phi, phid, ibias, vdd, vss, gate, dummy;
    electrical inp, inn, outp, outn, phi, phid, ibias, vdd, vss, gate, dummy;

    // gate edges: full-swing ramp time of the switch's and the dummy's gate
    // at the switch's middle opening level vmid, and the bend of the switch's
    // ramp: its slope grows by kbend a volt as the gate falls below vmid
    parameter real tedge  = 1.609e-07 from (0:1e-3);
    parameter real tdummy = 1.609e-07 from (0:1e-3);
    parameter real vmid   = 1.469 from (0:1.8);
    parameter real kbend  = 1.114 from (-5:5);
    // width of the rounding of the ramps' corners and of the clock's threshold (V)
    parameter real vround = 0.01 from (0:0.1];

    // switch: beta = u0 Cox W / L, and Vth(v) = vth0 + k1 (sqrt(2 phif + v) - sqrt(2 phif)) + k2 v
    parameter real beta  = 0.0015119 from (0:1);
    parameter real vth0  = 0.7679 from (0:1.8);
    parameter real k1    = 0.71695 from [0:3);
    parameter real k2    = -0.17005 from (-1:1);
    parameter real phif  = 0.421 from (0:1);
    // weak-inversion slope n k T / q of the conductance (V), and a shift of
    // its overdrive (V) that gives BSIM4's conductance at 0.8 V input
    parameter real nvt    = 0.0388 from (0:0.2);
    parameter real vshift = 0.01232 from (-0.3:0.3);

    // each hold node's capacitance (F)
    parameter real chold = 1.0271e-12 from (0:1e-9);

    // differential pedestal ped0 + ped1 d + ped2 d^2 + ped3 d^3 (V) of the
    // held difference d (V)
    parameter real ped0 = -0.00017814 from (-0.01:0.01);
    parameter real ped1 = -0.0011765 from (-0.1:0.1);
    parameter real ped2 = -8.4416e-07 from (-1:1);
    parameter real ped3 = 0.0001112 from (-1:1);

    // feed-through from each input onto each hold node (F)
    parameter real cpp = 1.8239e-16 from [0:1e-12);
    parameter real cpn = 6.497e-16 from [0:1e-12);
    parameter real cnp = 4.6182e-16 from [0:1e-12);
    parameter real cnn = 1.8023e-16 from [0:1e-12);

    // each hold node's leak to vss (S)
    parameter real gleak = 4.077e-15 from [0:1e-9);

    // supply current besides the bias current (A), and the bias pin's resistance to vdd (Ohm)
    parameter real idd   = 1.0309e-07 from [0:1e-3);
    parameter real rbias = 5e6 from (0:1e12);

    // capacitance of the ramp nodes (F), and a conductance that pulls each
    // to its clock's level where the ramp's own current has no slope, as at
    // the operating point; it adds 0.02 % to the ramp's current
    localparam real cnode = 1e-12;
    localparam real gnode = 1e-9;

    real vsup, aim, vthp, vthn, gp, gn, held, ped;

    analog function real threshold;
        input v, t0, t1, t2, tf;
        real v, t0, t1, t2, tf, surface;
        begin
            surface = max(2 * tf + v, 1e-3);
            threshold = t0 + t1 * (sqrt(surface) - sqrt(2 * tf)) + t2 * v;
        end
    endfunction

    // b times s ln(1 + exp(overdrive / s)): the square law's conductance
    // above threshold, exponential below
    analog function real conductance;
        input overdrive, b, s;
        real overdrive, b, s, x;
        begin
            x = overdrive / s;
            if (x > 40)
                conductance = b * overdrive;
            else
                conductance = b * s * ln(1 + exp(x));
        end
    endfunction

    analog begin
        vsup = V(vdd, vss);

        // gate ramps: each node follows its clock's level at the slope of a
        // full-swing ramp of its edge time
        aim = 0.5 * vsup * (1 + tanh((V(phi, vss) - 0.5 * vsup) / vround));
        I(gate, vss) <+ cnode * ddt(V(gate, vss))
            - cnode * vsup / tedge * max(0.1, 1 + kbend * (vmid - V(gate, vss))) * tanh((aim - V(gate, vss)) / vround)
            + gnode * (V(gate, vss) - aim);
        aim = 0.5 * vsup * (1 + tanh((V(phid, vss) - 0.5 * vsup) / vround));
        I(dummy, vss) <+ cnode * ddt(V(dummy, vss)) - cnode * vsup / tdummy * tanh((aim - V(dummy, vss)) / vround)
            + gnode * (V(dummy, vss) - aim);

        // switches, from each input to its hold node
        vthp = threshold(V(outp, vss), vth0, k1, k2, phif);
        vthn = threshold(V(outn, vss), vth0, k1, k2, phif);
        gp = conductance(V(gate, vss) - V(outp, vss) - vthp + vshift, beta, nvt);
        gn = conductance(V(gate, vss) - V(outn, vss) - vthn + vshift, beta, nvt);
        I(inp, outp) <+ gp * V(inp, outp);
        I(inn, outn) <+ gn * V(inn, outn);
        I(inp, outp) <+ white_noise(4 * `P_K * $temperature * gp, "switch_p");
        I(inn, outn) <+ white_noise(4 * `P_K * $temperature * gn, "switch_n");

        // hold nodes and their leaks
        I(outp, vss) <+ chold * ddt(V(outp, vss)) + gleak * V(outp, vss);
        I(outn, vss) <+ chold * ddt(V(outn, vss)) + gleak * V(outn, vss);

        // pedestal, a charge taken in as the dummy's gate rises and given back
        // as it falls
        held = V(outp, outn);
        ped = ped0 + ped1 * held + ped2 * held * held + ped3 * held * held * held;
        I(outp, vss) <+ ddt(-0.5 * chold * ped * V(dummy, vss) / vsup);
        I(outn, vss) <+ ddt(0.5 * chold * ped * V(dummy, vss) / vsup);

        // feed-through
        I(inp, outp) <+ cpp * ddt(V(inp, outp));
        I(inp, outn) <+ cpn * ddt(V(inp, outn));
        I(inn, outp) <+ cnp * ddt(V(inn, outp));
        I(inn, outn) <+ cnn * ddt(V(inn, outn));

        // supply
        I(vdd, vss) <+ idd;
        I(vdd, ibias) <+ V(vdd, ibias) / rbias;
    end
endmodule
