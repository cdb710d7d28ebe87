* Deliberately unbalanced stand-in for the reference pair: device A is 10 % wider than B.
.subckt ringed_abba_pair_nmos_w2u_l500n_nf4 DA DB GA GB S VSS
XMA DA GA S VSS sg13_lv_nmos w=2.2u l=0.5u ng=4 m=1
XMB DB GB S VSS sg13_lv_nmos w=2u l=0.5u ng=4 m=1
.ends
