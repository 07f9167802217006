* ==============================================================================
* static_code.spice  select lines of one code through 1 kOhm
* ==============================================================================
* The deck sets .param code. Levels are avss and dvdd's source value, as from the logic.

.func  thermometer(n, k) {floor(n / 16 + 1e-6) > k ? 1 : 0}
.func  bit(n, weight) {floor(n / weight + 1e-6) - 2 * floor(n / (2 * weight) + 1e-6)}

vt6 st6 0 {dvdd * thermometer(code, 6)}
vt5 st5 0 {dvdd * thermometer(code, 5)}
vt4 st4 0 {dvdd * thermometer(code, 4)}
vt3 st3 0 {dvdd * thermometer(code, 3)}
vt2 st2 0 {dvdd * thermometer(code, 2)}
vt1 st1 0 {dvdd * thermometer(code, 1)}
vt0 st0 0 {dvdd * thermometer(code, 0)}
vb3 sb3 0 {dvdd * bit(code, 8)}
vb2 sb2 0 {dvdd * bit(code, 4)}
vb1 sb1 0 {dvdd * bit(code, 2)}
vb0 sb0 0 {dvdd * bit(code, 1)}

rt6 st6 sel_t6 1k
rt5 st5 sel_t5 1k
rt4 st4 sel_t4 1k
rt3 st3 sel_t3 1k
rt2 st2 sel_t2 1k
rt1 st1 sel_t1 1k
rt0 st0 sel_t0 1k
rb3 sb3 sel_b3 1k
rb2 sb2 sel_b2 1k
rb1 sb1 sel_b1 1k
rb0 sb0 sel_b0 1k
