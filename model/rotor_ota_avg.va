// rotor_ota averaged over whole MCswap periods

`include "disciplines.vams"

module rotor_ota_avg(VDD, VSS, EN, INP, INN, OUT);
    inout VDD, VSS, EN, INP, INN, OUT;
    electrical VDD, VSS, EN, INP, INN, OUT;

    // supply the parameters were taken at
    parameter real vdd0 = 0.5 from (0:inf);

    // input difference (V) at which the pull-up (p) and pull-down (n) branches start,
    // at input levels of 10%, 50% and 90% of the supply
    parameter real vp_lo = 1m, vp_mid = 1m, vp_hi = 1m;
    parameter real vn_lo = -1m, vn_mid = -1m, vn_hi = -1m;

    // averaged transconductance of each branch (S) at the same levels
    parameter real gmp_lo = 10u from (0:inf), gmp_mid = 10u from (0:inf), gmp_hi = 10u from (0:inf);
    parameter real gmn_lo = 10u from (0:inf), gmn_mid = 10u from (0:inf), gmn_hi = 10u from (0:inf);

    // averaged output current limits (A)
    parameter real ion_p = 500n from (0:inf);
    parameter real ion_n = 500n from (0:inf);

    // input-referred shift per volt of supply away from vdd0
    parameter real ks = 0;

    // averaged output conductance against OUT - INN (S)
    parameter real go = 0;

    // rounding of the branch corners (V)
    parameter real vsmooth = 20u from (0:inf);

    real u, vp, vn, gmp, gmn, x, i_up, i_down, i_lin, i_core, enable;

    // quadratic through the values at 10%, 50% and 90%
    analog function real levels;
        input u, lo, mid, hi;
        real u, lo, mid, hi;
        begin
            levels = lo * (u - 0.5) * (u - 0.9) / 0.32
                   - mid * (u - 0.1) * (u - 0.9) / 0.16
                   + hi * (u - 0.1) * (u - 0.5) / 0.32;
        end
    endfunction

    // ln(1 + exp(z)) without overflow
    analog function real softplus;
        input z;
        real z;
        begin
            if (z > 0)
                softplus = z + ln(1 + exp(-z));
            else
                softplus = ln(1 + exp(z));
        end
    endfunction

    analog begin
        // input level as a share of the supply
        u = V(INN, VSS) / max(V(VDD, VSS), 0.1);
        u = min(max(u, 0.0), 1.0);

        // edges and transconductances at this level; gm is interpolated in ln so it stays positive
        vp = levels(u, vp_lo, vp_mid, vp_hi);
        vn = levels(u, vn_lo, vn_mid, vn_hi);
        gmp = exp(levels(u, ln(gmp_lo), ln(gmp_mid), ln(gmp_hi)));
        gmn = exp(levels(u, ln(gmn_lo), ln(gmn_mid), ln(gmn_hi)));

        // input difference with the supply term
        x = V(INP, INN) - ks * (V(VDD, VSS) - vdd0);

        // dead zone between vn and vp, one linear branch on each side
        i_up = gmp * vsmooth * softplus((x - vp) / vsmooth);
        i_down = gmn * vsmooth * softplus((vn - x) / vsmooth);
        i_lin = i_up - i_down;

        // slew limit
        if (i_lin > 0)
            i_core = ion_p * tanh(i_lin / ion_p);
        else
            i_core = ion_n * tanh(i_lin / ion_n);

        // EN low leaves OUT open
        enable = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * V(VDD, VSS)) / 20m));

        I(OUT, VSS) <+ enable * (go * V(OUT, INN) - i_core);
    end
endmodule
