* Trim switch gate supply

.subckt trim_rail vdda vss pad_on rail

* The trim switch gates sit at vdda while closed, and their channels couple
* any fast move of vdda onto the FB tap. Once the code is held the drivers
* draw nothing but leakage, so their supply is taken through a 10 us filter.
* During a calibration the filter is shorted, so the rail is up at the end
* of a power-up ramp and every trim edge finds a stiff supply.
XRF vdda rail vss rhigh w=0.5u l=735u                     $ 2 MOhm
XCF rail vss cap_cmim w=57.9u l=57.9u                      $ 5 pF, with the resistor 10 us
XMBY rail bypass_n vdda vdda sg13_hv_pmos w=160u l=0.45u ng=8   $ about 150 Ohm, so a driver's edge current moves the other closed gates by a few mV

* bypass_n = not pad_on
* A separate inverter keeps the bypass gate off the pad copy's enable,
* whose two switches must change together.
XMIP bypass_n pad_on vdda vdda sg13_hv_pmos w=2u l=0.45u
XMIN bypass_n pad_on vss vss sg13_hv_nmos w=1u l=0.45u

.ends trim_rail
