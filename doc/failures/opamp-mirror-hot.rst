Op-amp input pair out of saturation at 125 C
============================================

At ff and 125 C the input common mode falls to about 0.45 V, so the NMOS mirror load must stay below
that or the pair leaves saturation. The load runs in weak inversion at a large W/L.
