// pohtrimswitch model equations

package pohtrimswitch_model_pkg;

    localparam real PI = 3.141592653589793;
    localparam real F0 = 60e9;                  // design and trim frequency
    localparam real Z0 = 50.0;

    localparam bit RX = 1'b0;
    localparam bit TX = 1'b1;

    // A complex number, an element and a two-port are packed reals, because Icarus has no unpacked structs
    typedef logic [127:0] complex_t;
    typedef logic [191:0] branch_t;
    typedef logic [511:0] abcd_t;

    // Complex arithmetic
    function automatic complex_t cx(input real re, input real im);
        return {$realtobits(re), $realtobits(im)};
    endfunction

    function automatic real re(input complex_t x);
        return $bitstoreal(x[127:64]);
    endfunction

    function automatic real im(input complex_t x);
        return $bitstoreal(x[63:0]);
    endfunction

    function automatic complex_t cadd(input complex_t x, input complex_t y);
        return cx(re(x) + re(y), im(x) + im(y));
    endfunction

    function automatic complex_t cmul(input complex_t x, input complex_t y);
        return cx(re(x) * re(y) - im(x) * im(y), re(x) * im(y) + im(x) * re(y));
    endfunction

    function automatic complex_t cscale(input complex_t x, input real k);
        return cx(k * re(x), k * im(x));
    endfunction

    function automatic complex_t cinv(input complex_t x);
        real m;
        m = re(x) * re(x) + im(x) * im(x);
        return cx(re(x) / m, -im(x) / m);
    endfunction

    function automatic complex_t cdiv(input complex_t x, input complex_t y);
        return cmul(x, cinv(y));
    endfunction

    function automatic real cabs(input complex_t x);
        return $sqrt(re(x) * re(x) + im(x) * im(x));
    endfunction

    // Two-terminal element near F0: series R, L and C
    // A capacitance of zero stands for no capacitor, so the element keeps its elastance 1/C, which
    // stays finite for a branch that is almost a short or an inductor.
    function automatic branch_t branch(input real r, input real l, input real c);
        return {$realtobits(r), $realtobits(l), $realtobits(c == 0.0 ? 0.0 : 1.0 / c)};
    endfunction

    function automatic real branch_r(input branch_t b);
        return $bitstoreal(b[191:128]);
    endfunction

    function automatic real branch_l(input branch_t b);
        return $bitstoreal(b[127:64]);
    endfunction

    function automatic real branch_s(input branch_t b);
        return $bitstoreal(b[63:0]);
    endfunction

    // Two-port ABCD matrix
    function automatic abcd_t abcd(input complex_t a, input complex_t b, input complex_t c, input complex_t d);
        return {a, b, c, d};
    endfunction

    function automatic complex_t abcd_a(input abcd_t m);
        return m[511:384];
    endfunction

    function automatic complex_t abcd_b(input abcd_t m);
        return m[383:256];
    endfunction

    function automatic complex_t abcd_c(input abcd_t m);
        return m[255:128];
    endfunction

    function automatic complex_t abcd_d(input abcd_t m);
        return m[127:0];
    endfunction

    // Element impedances and admittances
    function automatic real omega(input real f);
        return 2.0 * PI * f;
    endfunction

    function automatic complex_t z_branch(input branch_t b, input real f);
        return cx(branch_r(b), omega(f) * branch_l(b) - branch_s(b) / omega(f));
    endfunction

    function automatic complex_t y_branch(input branch_t b, input real f);
        return cinv(z_branch(b, f));
    endfunction

    function automatic complex_t y_cap(input real c, input real f);
        return cx(0.0, omega(f) * c);
    endfunction

    // Series loss of the inductor is fixed at its F0 value, as in ind_q15
    function automatic complex_t z_inductor(input real l, input real q, input real f);
        return cx(omega(F0) * l / q, omega(f) * l);
    endfunction

    // Series element and shunt element
    function automatic abcd_t series(input complex_t z);
        return abcd(cx(1.0, 0.0), z, cx(0.0, 0.0), cx(1.0, 0.0));
    endfunction

    function automatic abcd_t shunt(input complex_t y);
        return abcd(cx(1.0, 0.0), cx(0.0, 0.0), y, cx(1.0, 0.0));
    endfunction

    function automatic abcd_t cascade(input abcd_t m, input abcd_t n);
        return abcd(cadd(cmul(abcd_a(m), abcd_a(n)), cmul(abcd_b(m), abcd_c(n))),
                    cadd(cmul(abcd_a(m), abcd_b(n)), cmul(abcd_b(m), abcd_d(n))),
                    cadd(cmul(abcd_c(m), abcd_a(n)), cmul(abcd_d(m), abcd_c(n))),
                    cadd(cmul(abcd_c(m), abcd_b(n)), cmul(abcd_d(m), abcd_d(n))));
    endfunction

    // S-parameters between Z0 ports
    // Both share the denominator A + B/Z0 + C Z0 + D.
    function automatic complex_t port_sum(input abcd_t m);
        return cadd(cadd(abcd_a(m), cscale(abcd_b(m), 1.0 / Z0)), cadd(cscale(abcd_c(m), Z0), abcd_d(m)));
    endfunction

    function automatic complex_t s21(input abcd_t m);
        return cdiv(cx(2.0, 0.0), port_sum(m));
    endfunction

    function automatic complex_t s11(input abcd_t m);
        complex_t top;
        top = cadd(cadd(abcd_a(m), cscale(abcd_d(m), -1.0)), cadd(cscale(abcd_b(m), 1.0 / Z0), cscale(abcd_c(m), -Z0)));
        return cdiv(top, port_sum(m));
    endfunction

    function automatic complex_t s22(input abcd_t m);
        complex_t top;
        top = cadd(cadd(abcd_d(m), cscale(abcd_a(m), -1.0)), cadd(cscale(abcd_b(m), 1.0 / Z0), cscale(abcd_c(m), -Z0)));
        return cdiv(top, port_sum(m));
    endfunction

    function automatic real db(input complex_t x);
        return 20.0 * $log10(cabs(x));
    endfunction

endpackage
