.subckt rostrx_stage a_p a_n b_p b_n btx brx vss nx=4 re_tx=320 re_rx=240

* The pairs are crossed (a_p drives b_n, b_p drives a_p), so for differential
* signals the idle pair's base-collector capacitance sits across the same
* nodes with the opposite sign and cancels the active pair's (Pang et al.,
* A 28-GHz CMOS Phased-Array Beamformer Utilizing Neutralized Bi-Directional
* Technique Supporting Dual-Polarized MIMO for 5G NR, Section III-A). Both
* pairs must stay the same size for that to hold.
*
* The idle pair's base sits at 0 V, so its base-collector junction is reverse
* biased by about 1.2 V and its capacitance is about 9% below the active
* pair's. Its base divider (coupling capacitor against Cbe) is lighter by
* about the same ratio, because it carries no diffusion charge, and the two
* nearly cancel. Raising the idle line makes isolation worse.
*
* Each device is four units of nx/4 emitters. The kit draws one mismatch
* area factor an instance whatever its Nx, so four units halve the spread of
* each device and of the imbalance between an active device and its
* neutralizing partner. The layout interleaves each active device's units
* with its partner's in common centroid. Four units serve both nx = 4 and
* nx = 20.
*
* Every size scales with nx. With re_tx and re_rx at the references' values
* (TX 320, RX 240 ohm an emitter), each device runs at its reference's current
* density (TX 0.5 mA, RX 0.25 mA an emitter). A larger value degenerates the
* common mode harder and lowers the density. A one-resistor .op at tt gives
* rppd 256.9 ohm/um plus 70.2 ohm of heads at w = 1 um, and 198.7 ohm um / w
* at l = 0.5 um.

* TX PAIR
xctx_p a_p btx_p cap_cmim w={5u*sqrt(nx)} l={5u*sqrt(nx)}   ; 38 fF an emitter, about 5x Cbe, base RC 0.36 ns
xctx_n a_n btx_n cap_cmim w={5u*sqrt(nx)} l={5u*sqrt(nx)}
xqtx_p1 b_n btx_p etx vss npn13G2 Nx={nx/4}   ; Nx 4 or 20 a device from the core, with re_tx sets the pair current
xqtx_p2 b_n btx_p etx vss npn13G2 Nx={nx/4}
xqtx_p3 b_n btx_p etx vss npn13G2 Nx={nx/4}
xqtx_p4 b_n btx_p etx vss npn13G2 Nx={nx/4}
xqtx_n1 b_p btx_n etx vss npn13G2 Nx={nx/4}
xqtx_n2 b_p btx_n etx vss npn13G2 Nx={nx/4}
xqtx_n3 b_p btx_n etx vss npn13G2 Nx={nx/4}
xqtx_n4 b_p btx_n etx vss npn13G2 Nx={nx/4}
xrtx_p btx btx_p vss rppd w=1u l={(8000/nx - 70.2)/256.9*1u}  ; 8 kohm/nx, as the reference's base resistor
xrtx_n btx btx_n vss rppd w=1u l={(8000/nx - 70.2)/256.9*1u}
xretx etx vss vss rppd w={397.4u*nx/re_tx} l=0.5u             ; re_tx/(2 nx) for the pair, 160 ohm/nx at 320 ohm an emitter

* RX PAIR
xcrx_p b_p brx_p cap_cmim w={5u*sqrt(nx)} l={5u*sqrt(nx)}
xcrx_n b_n brx_n cap_cmim w={5u*sqrt(nx)} l={5u*sqrt(nx)}
xqrx_p1 a_p brx_p erx vss npn13G2 Nx={nx/4}   ; same units as the TX pair, or the base-collector capacitances stop cancelling
xqrx_p2 a_p brx_p erx vss npn13G2 Nx={nx/4}
xqrx_p3 a_p brx_p erx vss npn13G2 Nx={nx/4}
xqrx_p4 a_p brx_p erx vss npn13G2 Nx={nx/4}
xqrx_n1 a_n brx_n erx vss npn13G2 Nx={nx/4}
xqrx_n2 a_n brx_n erx vss npn13G2 Nx={nx/4}
xqrx_n3 a_n brx_n erx vss npn13G2 Nx={nx/4}
xqrx_n4 a_n brx_n erx vss npn13G2 Nx={nx/4}
xrrx_p brx brx_p vss rppd w=1u l={(8000/nx - 70.2)/256.9*1u}
xrrx_n brx brx_n vss rppd w=1u l={(8000/nx - 70.2)/256.9*1u}
xrerx erx vss vss rppd w={397.4u*nx/re_rx} l=0.5u
.ends rostrx_stage
