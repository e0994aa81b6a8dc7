* Two-stage PMOS-input comparator

.subckt comparator vdda vss inp inn ibias en en_n out

* bias from the core copy
XMB ibias ibias vss vss sg13_hv_nmos w=4u l=4u           $ 2 uA at gm/ID 8 holds ibias near 0.8 V, well inside the core copy's compliance
XMBS ibias en_n vss vss sg13_hv_nmos w=0.3u l=0.45u      $ minimum size, it only holds ibias low while the core copy is off
XMR pbias ibias vss vss sg13_hv_nmos w=0.3u l=7.5u       $ W/L 1/25 of XMB, about 80 nA of reference is all the tail needs
XMPR pbias pbias vdda vdda sg13_hv_pmos w=1u l=4u        $ gm/ID 10 to 12 at 80 nA, VSG below 0.9 V at ss -20 C
XMPS pbias en vdda vdda sg13_hv_pmos w=0.3u l=0.45u      $ minimum size, it only holds pbias at vdda
XMT tail pbias vdda vdda sg13_hv_pmos w=12u l=4u ng=2    $ 12 times XMPR for about 0.8 uA, saturated with 0.15 V across it

* input pair, bulk on the tail
XM1 side_a inn tail tail sg13_hv_pmos w=30u l=3u ng=6    $ weak inversion at 0.04 uA per square gives gm/ID 16 to 23, and 90 um2 keeps sigma(dVT) near 0.7 mV
XM2 side_b inp tail tail sg13_hv_pmos w=30u l=3u ng=6    $ matched to XM1

* diode loads
XM3 side_a side_a vss vss sg13_hv_nmos w=0.5u l=10u      $ gm/ID near 4.5 against 20 in the pair gives a stage gain of 4.5, which also divides this load's dVT at the input
XM4 side_b side_b vss vss sg13_hv_nmos w=0.5u l=10u      $ matched to XM3

* second stage, push-pull into outb
XM5 mirror side_a vss vss sg13_hv_nmos w=0.75u l=10u     $ 1.5 times XM3 at the same L and density, 0.6 to 0.75 uA per branch
XM6 outb side_b vss vss sg13_hv_nmos w=0.75u l=10u       $ matched to XM5, so outb balances at zero input
XM7 mirror mirror vdda vdda sg13_hv_pmos w=0.6u l=6u     $ gm/ID near 3 at 0.6 uA keeps its dVT small at the input, and the narrow drain keeps outb near 3 fF
XM8 outb mirror vdda vdda sg13_hv_pmos w=0.6u l=6u       $ matched to XM7

* park every node while disabled
* Left floating, these nodes wander by hundreds of mV between operating
* points and move the pad and iout by up to 0.8 nA through leakage.
XMOS outb en_n vss vss sg13_hv_nmos w=0.3u l=0.45u       $ minimum size to keep outb light
XMTS tail en_n vss vss sg13_hv_nmos w=0.3u l=0.45u       $ tail below both gates, so the pair stays off
XMAS side_a en_n vss vss sg13_hv_nmos w=0.3u l=0.45u
XMBS2 side_b en_n vss vss sg13_hv_nmos w=0.3u l=0.45u
XMMS mirror en vdda vdda sg13_hv_pmos w=0.3u l=0.45u

* first inverter, crowbar capped
XMI1P mid outb ps vdda sg13_hv_pmos w=0.3u l=0.4u        $ minimum input devices, about 1 fF on outb
XMI1N mid outb ns vss sg13_hv_nmos w=0.3u l=0.45u       $ minimum size for the same reason
XMI1PL ps vss vdda vdda sg13_hv_pmos w=0.3u l=4u         $ long series devices hold the current near the trip to about 2 uA
XMI1NL ns vdda ns2 vss sg13_hv_nmos w=0.3u l=10u         $ two in series balance XMI1PL, so the trip sits near vdda/2
XMI1NL2 ns2 vdda vss vss sg13_hv_nmos w=0.3u l=10u      $ second half of the NMOS limit

* output inverter
XMI2P out mid vdda vdda sg13_hv_pmos w=0.6u l=0.45u      $ drives one level_down input and its wire in a few ns
XMI2N out mid vss vss sg13_hv_nmos w=0.3u l=0.45u       $ minimum size, mid swings rail to rail so the trip position does not matter

* estimated wire loads
XCW1 side_a vss cparasitic c=1f
XCW2 side_b vss cparasitic c=1f
XCW3 mirror vss cparasitic c=1f
XCW4 outb vss cparasitic c=1f
XCW5 mid vss cparasitic c=1f

.ends comparator
