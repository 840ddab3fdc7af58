`include "constants.vams"
`include "disciplines.vams"

module pa_cell_model(rfin_p, rfin_n, rfout_p, rfout_n, vcg, vss);
    inout rfin_p, rfin_n, rfout_p, rfout_n, vcg, vss;
    electrical rfin_p, rfin_n, rfout_p, rfout_n, vcg, vss;
    electrical square, mean, target;

    // ports
    parameter real rin = 600 from (0:inf);
    parameter real cin = 0 from [0:inf);
    parameter real rout = 600 from (0:inf);
    parameter real cout = 0 from [0:inf);
    parameter real freq = 2.4e9 from (0:inf);

    // drive detector, two equal poles
    parameter real tdet = 0.8e-9 from (0:inf);

    // gain in db and phase in degrees, polynomials in s = (a/amax)^2 and u = vcg - vref
    parameter real gm = 1e-3 from (0:inf);
    parameter real amax = 1 from (0:inf);
    parameter real vref = 1.85;
    parameter real g00 = 0, g01 = 0, g02 = 0;
    parameter real g10 = 0, g11 = 0, g12 = 0;
    parameter real g20 = 0, g21 = 0, g22 = 0;
    parameter real g30 = 0, g31 = 0, g32 = 0;
    parameter real g40 = 0, g41 = 0, g42 = 0;
    parameter real p01 = 0, p02 = 0;
    parameter real p10 = 0, p11 = 0, p12 = 0;
    parameter real p20 = 0, p21 = 0, p22 = 0;
    parameter real p30 = 0, p31 = 0, p32 = 0;
    parameter real p40 = 0, p41 = 0, p42 = 0;

    // envelope path to vcg, used when adapt is 1: a knee from vhigh down to vlow at the drive aknee
    parameter integer adapt = 0 from [0:1];
    parameter real vhigh = 2.0, vlow = 1.8;
    parameter real aknee = 0.2 from (0:inf);
    parameter real nknee = 4 from (0:inf);
    parameter real tvcg = 2e-9 from (0:inf);
    parameter real rvcg = 120 from (0:inf);

    real vin, vout, a, s, u, gdb, pdeg, limit, g, phi, omega;

    analog begin
        omega = 2 * `M_PI * freq;
        vin = V(rfin_p, rfin_n);
        vout = V(rfout_p, rfout_n);

        // input and output networks
        I(rfin_p, rfin_n) <+ vin / rin + cin * ddt(vin);
        I(rfout_p, rfout_n) <+ vout / rout + cout * ddt(vout);

        // mean square of the drive, and its peak amplitude
        I(square) <+ V(square) - vin * vin + tdet * ddt(V(square));
        I(mean) <+ V(mean) - V(square) + tdet * ddt(V(mean));
        a = sqrt(2 * max(V(mean), 0) + 1e-18);

        // past amax the output amplitude is held
        s = pow(min(a, amax) / amax, 2);
        limit = a > amax ? amax / a : 1;
        u = V(vcg, vss) - vref;

        gdb = g00 + u * (g01 + u * g02)
            + s * (g10 + u * (g11 + u * g12) + s * (g20 + u * (g21 + u * g22)
            + s * (g30 + u * (g31 + u * g32) + s * (g40 + u * (g41 + u * g42)))));
        pdeg = u * (p01 + u * p02)
             + s * (p10 + u * (p11 + u * p12) + s * (p20 + u * (p21 + u * p22)
             + s * (p30 + u * (p31 + u * p32) + s * (p40 + u * (p41 + u * p42)))));
        g = gm * pow(10, gdb / 20) * limit;
        phi = pdeg * `M_PI / 180;

        // output current, advanced by phi at the carrier
        I(rfout_p, rfout_n) <+ -g * (cos(phi) * vin + sin(phi) * ddt(vin) / omega);

        // vcg follows the drive through a first-order lag
        I(target) <+ V(target) - (vlow + (vhigh - vlow) / (1 + pow(a / aknee, nknee))) + tvcg * ddt(V(target));
        if (adapt == 1)
            I(vcg, vss) <+ (V(vcg, vss) - V(target)) / rvcg;
    end
endmodule
