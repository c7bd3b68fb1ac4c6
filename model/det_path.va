// ============================================================================
// det_path.va  one detector path, port voltage to V_REF - V_OUT
// ============================================================================
`include "constants.vams"
`include "disciplines.vams"

module det_path(port, dv);
inout port, dv;
electrical port, dv;
electrical base, aux;

// ---- parameters
parameter real ic  = 70e-6    from (0:inf);   // collector current at rest, A
parameter real rc  = 1.07e3   from (0:inf);   // collector load, ohm
parameter real cc  = 0.40e-12 from (0:inf);   // collector capacitance, F
parameter real g   = 3.1      from (0:inf);   // port-to-base step-up at f0
parameter real nf  = 1.0      from (0:inf);   // forward ideality
parameter real f0  = 2.2e9    from (0:inf);   // carrier, Hz
// Bandwidth of the base network: 0 gives the static step-up, v_be = g*v_port.
parameter real bw  = 0        from [0:inf);
// The bases' own input current beyond small signal, through the network's impedance at f0
parameter real zb  = 0        from [0:inf);   // base network impedance at f0, ohm
parameter real kin = 0        from [0:inf);   // in-phase input current per collector current
parameter real tin = 0        from [0:inf);   // input charge per collector current, s

real w0, q, vt, gm, vbe, i_c, i_nl;

analog begin
    w0 = 2 * `M_PI * f0;
    vt = nf * $vt;
    gm = ic / vt;

    // ---- collector current
    vbe = V(base);
    i_c = ic * limexp(vbe / vt);
    // beyond small signal: g and bw already hold the bases' small-signal load
    i_nl = i_c - ic - gm * vbe;

    // ---- base swing
    // With bw > 0 the base is a second-order band-pass of v_port, gain g at f0 and Q = f0/bw,
    // less the drop of the bases' input current i_in = kin*i_nl + tin*d(i_nl)/dt on zb:
    //   ddt(vbe)/w0 = aux - (vbe - g*v_port + zb*i_in)/Q,   ddt(aux)/w0 = -vbe
    if (bw > 0) begin
        q = f0 / bw;
        I(base) <+ ddt(V(base)) / w0 - V(aux) + (V(base) - g * V(port)) / q
                   + zb / q * (kin * i_nl + tin * ddt(i_nl));
        I(aux)  <+ ddt(V(aux)) / w0 + V(base);
    end else begin
        I(base) <+ V(base) - g * V(port);
        I(aux)  <+ V(aux);
    end

    // ---- collector node: C_C*dv/dt = (i_C - I_C) - v/R_C
    I(dv) <+ cc * ddt(V(dv)) + V(dv) / rc - (i_c - ic);
end

endmodule
