.subckt integrator2 vdd vss x1p x1n vcm vcmi outp outn vbp vbpc vbnc vbn
+ p1 p1b p2 p2b p1d p1db p2d p2db rst rstb

* OTA
Xota vdd vss sp sn outp outn vcm vbp vbpc vbnc vbn p1 p1b p2 p2b rst rstb ota2

* INTEGRATING CAPACITORS
* Kept small, because x1 waits in phi2 until ota2 has taken the d2 step, and this branch's kT/C is shaped
* by the first integrator.
XCip sp outn cap_cmim w=12.87u l=12.87u
XCin sn outp cap_cmim w=12.87u l=12.87u

* C2 BRANCH
* c2 = 0.1 pF / 0.25 pF, samples x1 while the first integrator holds
* crossed, since the transfer inverts and d2 does not
XCcp lcp rcp cap_cmim w=8.13u l=8.13u
XCcn lcn rcn cap_cmim w=8.13u l=8.13u
XScp1 x1n lcp p1d p1db vdd vss switch_tg_small
XScp2 rcp vcmi p1 vss switch_n_small
XScp3 lcp vcm p2d p2db vdd vss switch_tg_small
XScp4 rcp sp p2 vss switch_n_small
XScn1 x1p lcn p1d p1db vdd vss switch_tg_small
XScn2 rcn vcmi p1 vss switch_n_small
XScn3 lcn vcm p2d p2db vdd vss switch_tg_small
XScn4 rcn sn p2 vss switch_n_small

* D2 BRANCH
* d2 = 0.2 pF / 0.25 pF, stays on x1 and reaches the summing node in phi2 only
XCdp x1p rdp cap_cmim w=11.51u l=11.51u
XCdn x1n rdn cap_cmim w=11.51u l=11.51u
XSdp1 rdp vcmi p1 vss switch_n_small
XSdp2 rdp sp p2 vss switch_n_small
XSdn1 rdn vcmi p1 vss switch_n_small
XSdn2 rdn sn p2 vss switch_n_small

* RESET
* the d2 plates are held at vcmi with the summing nodes, so release starts from zero charge
XSrp sp vcmi rst vss switch_n_small
XSrn sn vcmi rst vss switch_n_small
XSrdp rdp vcmi rst vss switch_n_small
XSrdn rdn vcmi rst vss switch_n_small
XSro outp outn rst rstb vdd vss switch_tg_small

.ends integrator2
