`include "disciplines.vams"

// code pin as a bit, 50 mV wide around VDD/2
`define bit(pin) ((1 + tanh((V(pin, vss) - V(vdd, vss) / 2) / 50e-3)) / 2)

// Defaults are typical figures at tt. The CSA, coupling, DAC and hysteresis
// take the round figures of the design. The pin levels and currents are an
// operating point of the transistor channel in benches/fixture.inc (schematic
// blocks, extracted discriminator) at commit a72596e.

module swathread_model(in, hit, th0, th1, th2, th3, th4, iref, vref, vdd, vss);
    inout in, hit, th0, th1, th2, th3, th4, iref, vref, vdd, vss;
    electrical in, hit, th0, th1, th2, th3, th4, iref, vref, vdd, vss;

    // state nodes, each a voltage against vss
    electrical a, b, l, m, s;

    // discriminator inputs, kept as nodes so that a deck can probe them
    electrical din, vth;

    // csa
    (* units="mV/fC", desc="peak of DIN below VMID per charge pulled out of IN" *)
    parameter real gain_mv_fc = 1.0 from (0:inf);
    (* units="s", desc="CSA rise pole" *)
    parameter real tau_r = 1e-9 from (0:inf);
    (* units="s", desc="CSA feedback pole R_F C_F, longer than tau_r" *)
    parameter real tau_f = 5e-9 from (0:inf);

    // coupling
    (* units="s", desc="AC-coupling high-pass towards VMID" *)
    parameter real tau_ac = 1e-6 from (0:inf);
    (* units="s", desc="VMID filter from VREF" *)
    parameter real tau_mid = 400e-9 from (0:inf);

    // dac
    (* units="V", desc="DAC level at code 0 against VMID" *)
    parameter real vth_zero = -12e-3 from (-inf:0);
    (* units="V", desc="DAC step per code" *)
    parameter real vth_step = 1.75e-3 from (0:inf);

    // discriminator
    (* units="V", desc="DIN - VTH at the rising trip" *)
    parameter real vos = 0.0 from (-inf:inf);
    (* units="V", desc="hysteresis, HIT falls once DIN - VTH exceeds vos + hyst" *)
    parameter real hyst = 5e-3 from (0:inf);
    (* units="s", desc="discriminator time constant" *)
    parameter real tau_d = 1e-9 from (0:inf);
    (* units="V", desc="width of the discriminator tanh, below hyst/2" *)
    parameter real v_soft = 0.1e-3 from (0:inf);
    (* units="Ohm", desc="HIT output resistance" *)
    parameter real r_hit = 200 from (0:inf);

    // pins
    (* units="Ohm", desc="input resistance at IN" *)
    parameter real r_in = 10 from (0:inf);
    (* units="V", desc="rest voltage of IN" *)
    parameter real v_in = 0.634 from (-inf:inf);
    (* units="A", desc="quiescent supply current" *)
    parameter real i_vdd = 286e-6 from [0:inf);
    (* units="Ohm", desc="load that IREF sees" *)
    parameter real r_iref = 76.3e3 from (0:inf);
    (* units="Ohm", desc="load that VREF sees" *)
    parameter real r_vref = 214e3 from (0:inf);

    real t_p, p, k, i_sig, code, u;

    analog begin
        // transimpedance for a peak of gain_mv_fc per fC
        t_p = tau_r * tau_f * ln(tau_f / tau_r) / (tau_f - tau_r);
        p = exp(-t_p / tau_f) - exp(-t_p / tau_r);
        k = gain_mv_fc * 1e12 * (tau_f - tau_r) / p;

        // input
        I(in, vss) <+ (V(in, vss) - v_in) / r_in;
        i_sig = (v_in - V(in, vss)) / r_in;

        // csa poles
        I(a, vss) <+ V(a, vss) - k * i_sig;
        I(a, vss) <+ ddt(tau_r * V(a, vss));
        I(b, vss) <+ V(b, vss) - V(a, vss);
        I(b, vss) <+ ddt(tau_f * V(b, vss));

        // ac coupling
        I(l, vss) <+ V(l, vss) - V(b, vss);
        I(l, vss) <+ ddt(tau_ac * V(l, vss));
        I(din, vss) <+ V(din, vss) - (V(m, vss) - (V(b, vss) - V(l, vss)));

        // vmid
        I(m, vss) <+ V(m, vss) - V(vref, vss);
        I(m, vss) <+ ddt(tau_mid * V(m, vss));

        // code and threshold
        code = `bit(th0) + 2 * `bit(th1) + 4 * `bit(th2) + 8 * `bit(th3) + 16 * `bit(th4);
        I(vth, vss) <+ V(vth, vss) - (V(m, vss) + vth_zero - code * vth_step);

        // discriminator, s from -1 (hit low) to +1 (hit high)
        u = vos - V(din, vth) + hyst * (1 + V(s, vss)) / 2;
        I(s, vss) <+ V(s, vss) - tanh(u / v_soft);
        I(s, vss) <+ ddt(tau_d * V(s, vss));

        // hit driver
        I(hit, vss) <+ (V(hit, vss) - V(vdd, vss) * (1 + V(s, vss)) / 2) / r_hit;

        // supply and references
        I(vdd, vss) <+ i_vdd;
        I(iref, vss) <+ V(iref, vss) / r_iref;
        I(vref, vss) <+ V(vref, vss) / r_vref;
    end
endmodule
