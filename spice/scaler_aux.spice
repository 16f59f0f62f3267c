* Auxiliary channel scaler with gain trim

.subckt scaler_aux vdd vss vinp vinn outp outn trim4 trim3 trim2 trim1 trim0

* Divide-by-3 string, 96 units of 312.5 ohm, 30 kohm
* Use units 2.85 um wide for 0.22% ratio sigma, mostly from the heads.
xrs1 vinp s1 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs2 s1 s2 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs3 s2 s3 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs4 s3 s4 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs5 s4 s5 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs6 s5 s6 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs7 s6 s7 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs8 s7 s8 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs9 s8 s9 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs10 s9 s10 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs11 s10 s11 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs12 s11 s12 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs13 s12 s13 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs14 s13 s14 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs15 s14 s15 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs16 s15 s16 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs17 s16 s17 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs18 s17 s18 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs19 s18 s19 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs20 s19 s20 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs21 s20 s21 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs22 s21 s22 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs23 s22 s23 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs24 s23 s24 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs25 s24 s25 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs26 s25 s26 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs27 s26 s27 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs28 s27 s28 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs29 s28 s29 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs30 s29 s30 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs31 s30 s31 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs32 s31 outp vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs33 outp s33 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs34 s33 s34 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs35 s34 s35 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs36 s35 s36 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs37 s36 s37 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs38 s37 s38 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs39 s38 s39 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs40 s39 s40 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs41 s40 s41 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs42 s41 s42 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs43 s42 s43 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs44 s43 s44 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs45 s44 s45 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs46 s45 s46 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs47 s46 s47 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs48 s47 s48 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs49 s48 s49 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs50 s49 s50 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs51 s50 s51 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs52 s51 s52 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs53 s52 s53 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs54 s53 s54 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs55 s54 s55 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs56 s55 s56 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs57 s56 s57 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs58 s57 s58 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs59 s58 s59 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs60 s59 s60 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs61 s60 s61 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs62 s61 s62 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs63 s62 s63 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs64 s63 outn vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs65 outn s65 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs66 s65 s66 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs67 s66 s67 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs68 s67 s68 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs69 s68 s69 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs70 s69 s70 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs71 s70 s71 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs72 s71 s72 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs73 s72 s73 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs74 s73 s74 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs75 s74 s75 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs76 s75 s76 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs77 s76 s77 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs78 s77 s78 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs79 s78 s79 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs80 s79 s80 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs81 s80 s81 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs82 s81 s82 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs83 s82 s83 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs84 s83 s84 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs85 s84 s85 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs86 s85 s86 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs87 s86 s87 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs88 s87 s88 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs89 s88 s89 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs90 s89 s90 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs91 s90 s91 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs92 s91 s92 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs93 s92 s93 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs94 s93 s94 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs95 s94 s95 vss sky130_fd_pr__res_high_po w=2.85 l=1.485
xrs96 s95 vinn vss sky130_fd_pr__res_high_po w=2.85 l=1.485

* Trim divider, 99 units of 252.5 ohm, 25 kohm
* Keep it low so the tap resistance charges the selector tree quickly.
* Place tap d<j> j units from vinp; outp uses d18..d49, outn d50..d81.
* Code c selects the tap 49 - c units from vinp, so code 16 gives exactly 1/3.
* Make the centre unit of two pairs in parallel, with the midpoint between them.
xrd1 vinp d1 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd2 d1 d2 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd3 d2 d3 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd4 d3 d4 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd5 d4 d5 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd6 d5 d6 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd7 d6 d7 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd8 d7 d8 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd9 d8 d9 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd10 d9 d10 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd11 d10 d11 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd12 d11 d12 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd13 d12 d13 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd14 d13 d14 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd15 d14 d15 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd16 d15 d16 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd17 d16 d17 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd18 d17 d18 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd19 d18 d19 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd20 d19 d20 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd21 d20 d21 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd22 d21 d22 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd23 d22 d23 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd24 d23 d24 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd25 d24 d25 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd26 d25 d26 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd27 d26 d27 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd28 d27 d28 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd29 d28 d29 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd30 d29 d30 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd31 d30 d31 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd32 d31 d32 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd33 d32 d33 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd34 d33 d34 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd35 d34 d35 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd36 d35 d36 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd37 d36 d37 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd38 d37 d38 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd39 d38 d39 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd40 d39 d40 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd41 d40 d41 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd42 d41 d42 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd43 d42 d43 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd44 d43 d44 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd45 d44 d45 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd46 d45 d46 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd47 d46 d47 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd48 d47 d48 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd49 d48 d49 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrdc1 d49 dmid vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrdc2 d49 dmid vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrdc3 dmid d50 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrdc4 dmid d50 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd51 d50 d51 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd52 d51 d52 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd53 d52 d53 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd54 d53 d54 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd55 d54 d55 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd56 d55 d56 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd57 d56 d57 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd58 d57 d58 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd59 d58 d59 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd60 d59 d60 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd61 d60 d61 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd62 d61 d62 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd63 d62 d63 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd64 d63 d64 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd65 d64 d65 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd66 d65 d66 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd67 d66 d67 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd68 d67 d68 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd69 d68 d69 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd70 d69 d70 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd71 d70 d71 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd72 d71 d72 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd73 d72 d73 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd74 d73 d74 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd75 d74 d75 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd76 d75 d76 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd77 d76 d77 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd78 d77 d78 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd79 d78 d79 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd80 d79 d80 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd81 d80 d81 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd82 d81 d82 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd83 d82 d83 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd84 d83 d84 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd85 d84 d85 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd86 d85 d86 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd87 d86 d87 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd88 d87 d88 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd89 d88 d89 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd90 d89 d90 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd91 d90 d91 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd92 d91 d92 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd93 d92 d93 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd94 d93 d94 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd95 d94 d95 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd96 d95 d96 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd97 d96 d97 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd98 d97 d98 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrd99 d98 vinn vss sky130_fd_pr__res_high_po w=2.85 l=0.96

* Midpoint pull-down, 7 units, 1.77 kohm
* Pull the taps' common mode to 0.2 V at the centre, where the selector nfets
* have full drive at ss_cold. It carries common-mode current only.
xrdp1 dmid dp1 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrdp2 dp1 dp2 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrdp3 dp2 dp3 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrdp4 dp3 dp4 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrdp5 dp4 dp5 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrdp6 dp5 dp6 vss sky130_fd_pr__res_high_po w=2.85 l=0.96
xrdp7 dp6 vss vss sky130_fd_pr__res_high_po w=2.85 l=0.96

* Trim complements
* Drive only gates, so minimum inverters do.
xmi0n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi0p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi1n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi2n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi3n trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi3p trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi4n trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi4p trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Selector, positive side
* Binary tree of transmission gates, trim0 at the taps, trim4 at the root.
* nfets 12 um wide give at most 350 ohm each at ss_cold (highest tap, 0.65 V),
* so five in series stay under 0.9% of the 199 kohm path. The pfets help at
* full-scale swing, where the highest taps reach 1 V.
xmp0_0n d49 trim0_b p1_0 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp0_0p d49 trim0 p1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_1n d48 trim0 p1_0 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp0_1p d48 trim0_b p1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_2n d47 trim0_b p1_1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp0_2p d47 trim0 p1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_3n d46 trim0 p1_1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp0_3p d46 trim0_b p1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_4n d45 trim0_b p1_2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp0_4p d45 trim0 p1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_5n d44 trim0 p1_2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp0_5p d44 trim0_b p1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_6n d43 trim0_b p1_3 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp0_6p d43 trim0 p1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_7n d42 trim0 p1_3 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp0_7p d42 trim0_b p1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_8n d41 trim0_b p1_4 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp0_8p d41 trim0 p1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_9n d40 trim0 p1_4 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp0_9p d40 trim0_b p1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_10n d39 trim0_b p1_5 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp0_10p d39 trim0 p1_5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_11n d38 trim0 p1_5 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp0_11p d38 trim0_b p1_5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_12n d37 trim0_b p1_6 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp0_12p d37 trim0 p1_6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_13n d36 trim0 p1_6 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp0_13p d36 trim0_b p1_6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_14n d35 trim0_b p1_7 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp0_14p d35 trim0 p1_7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_15n d34 trim0 p1_7 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp0_15p d34 trim0_b p1_7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_16n d33 trim0_b p1_8 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp0_16p d33 trim0 p1_8 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_17n d32 trim0 p1_8 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp0_17p d32 trim0_b p1_8 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_18n d31 trim0_b p1_9 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp0_18p d31 trim0 p1_9 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_19n d30 trim0 p1_9 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp0_19p d30 trim0_b p1_9 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_20n d29 trim0_b p1_10 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp0_20p d29 trim0 p1_10 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_21n d28 trim0 p1_10 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp0_21p d28 trim0_b p1_10 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_22n d27 trim0_b p1_11 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp0_22p d27 trim0 p1_11 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_23n d26 trim0 p1_11 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp0_23p d26 trim0_b p1_11 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_24n d25 trim0_b p1_12 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp0_24p d25 trim0 p1_12 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_25n d24 trim0 p1_12 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp0_25p d24 trim0_b p1_12 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_26n d23 trim0_b p1_13 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp0_26p d23 trim0 p1_13 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_27n d22 trim0 p1_13 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp0_27p d22 trim0_b p1_13 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_28n d21 trim0_b p1_14 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp0_28p d21 trim0 p1_14 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_29n d20 trim0 p1_14 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp0_29p d20 trim0_b p1_14 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_30n d19 trim0_b p1_15 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp0_30p d19 trim0 p1_15 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_31n d18 trim0 p1_15 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp0_31p d18 trim0_b p1_15 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1_0n p1_0 trim1_b p2_0 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp1_0p p1_0 trim1 p2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1_1n p1_1 trim1 p2_0 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp1_1p p1_1 trim1_b p2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1_2n p1_2 trim1_b p2_1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp1_2p p1_2 trim1 p2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1_3n p1_3 trim1 p2_1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp1_3p p1_3 trim1_b p2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1_4n p1_4 trim1_b p2_2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp1_4p p1_4 trim1 p2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1_5n p1_5 trim1 p2_2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp1_5p p1_5 trim1_b p2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1_6n p1_6 trim1_b p2_3 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp1_6p p1_6 trim1 p2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1_7n p1_7 trim1 p2_3 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp1_7p p1_7 trim1_b p2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1_8n p1_8 trim1_b p2_4 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp1_8p p1_8 trim1 p2_4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1_9n p1_9 trim1 p2_4 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp1_9p p1_9 trim1_b p2_4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1_10n p1_10 trim1_b p2_5 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp1_10p p1_10 trim1 p2_5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1_11n p1_11 trim1 p2_5 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp1_11p p1_11 trim1_b p2_5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1_12n p1_12 trim1_b p2_6 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp1_12p p1_12 trim1 p2_6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1_13n p1_13 trim1 p2_6 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp1_13p p1_13 trim1_b p2_6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1_14n p1_14 trim1_b p2_7 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp1_14p p1_14 trim1 p2_7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1_15n p1_15 trim1 p2_7 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp1_15p p1_15 trim1_b p2_7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2_0n p2_0 trim2_b p3_0 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp2_0p p2_0 trim2 p3_0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2_1n p2_1 trim2 p3_0 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp2_1p p2_1 trim2_b p3_0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2_2n p2_2 trim2_b p3_1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp2_2p p2_2 trim2 p3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2_3n p2_3 trim2 p3_1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp2_3p p2_3 trim2_b p3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2_4n p2_4 trim2_b p3_2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp2_4p p2_4 trim2 p3_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2_5n p2_5 trim2 p3_2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp2_5p p2_5 trim2_b p3_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2_6n p2_6 trim2_b p3_3 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp2_6p p2_6 trim2 p3_3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2_7n p2_7 trim2 p3_3 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp2_7p p2_7 trim2_b p3_3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp3_0n p3_0 trim3_b p4_0 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp3_0p p3_0 trim3 p4_0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp3_1n p3_1 trim3 p4_0 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp3_1p p3_1 trim3_b p4_0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp3_2n p3_2 trim3_b p4_1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp3_2p p3_2 trim3 p4_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp3_3n p3_3 trim3 p4_1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp3_3p p3_3 trim3_b p4_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp4_0n p4_0 trim4_b psel vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp4_0p p4_0 trim4 psel vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp4_1n p4_1 trim4 psel vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmp4_1p p4_1 trim4_b psel vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Injector, positive side, 8 x 24.4 kohm = 195.4 kohm
* Make the whole path, with tap and selector, 198.7 kohm for steps of 0.1%.
* Keep it narrow (0.35 um) for a small distributed capacitance, whose
* delay reaches the output weighted by the 3% trim range.
xrip1 psel pinj1 vss sky130_fd_pr__res_high_po w=0.35 l=23.6
xrip2 pinj1 pinj2 vss sky130_fd_pr__res_high_po w=0.35 l=23.6
xrip3 pinj2 pinj3 vss sky130_fd_pr__res_high_po w=0.35 l=23.6
xrip4 pinj3 pinj4 vss sky130_fd_pr__res_high_po w=0.35 l=23.6
xrip5 pinj4 pinj5 vss sky130_fd_pr__res_high_po w=0.35 l=23.6
xrip6 pinj5 pinj6 vss sky130_fd_pr__res_high_po w=0.35 l=23.6
xrip7 pinj6 pinj7 vss sky130_fd_pr__res_high_po w=0.35 l=23.6
xrip8 pinj7 outp vss sky130_fd_pr__res_high_po w=0.35 l=23.6
* Feed-forward capacitor, about 12 fF across the injector
* Lead the injected signal by Rinjector*Cff = 2.3 ns, which cancels the
* selector tree's delay and keeps the lag flat over the codes.
xcfp outp psel sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45

* Selector, negative side
xmn0_0n d50 trim0_b n1_0 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn0_0p d50 trim0 n1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0_1n d51 trim0 n1_0 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn0_1p d51 trim0_b n1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0_2n d52 trim0_b n1_1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn0_2p d52 trim0 n1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0_3n d53 trim0 n1_1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn0_3p d53 trim0_b n1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0_4n d54 trim0_b n1_2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn0_4p d54 trim0 n1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0_5n d55 trim0 n1_2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn0_5p d55 trim0_b n1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0_6n d56 trim0_b n1_3 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn0_6p d56 trim0 n1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0_7n d57 trim0 n1_3 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn0_7p d57 trim0_b n1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0_8n d58 trim0_b n1_4 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn0_8p d58 trim0 n1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0_9n d59 trim0 n1_4 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn0_9p d59 trim0_b n1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0_10n d60 trim0_b n1_5 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn0_10p d60 trim0 n1_5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0_11n d61 trim0 n1_5 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn0_11p d61 trim0_b n1_5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0_12n d62 trim0_b n1_6 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn0_12p d62 trim0 n1_6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0_13n d63 trim0 n1_6 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn0_13p d63 trim0_b n1_6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0_14n d64 trim0_b n1_7 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn0_14p d64 trim0 n1_7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0_15n d65 trim0 n1_7 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn0_15p d65 trim0_b n1_7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0_16n d66 trim0_b n1_8 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn0_16p d66 trim0 n1_8 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0_17n d67 trim0 n1_8 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn0_17p d67 trim0_b n1_8 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0_18n d68 trim0_b n1_9 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn0_18p d68 trim0 n1_9 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0_19n d69 trim0 n1_9 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn0_19p d69 trim0_b n1_9 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0_20n d70 trim0_b n1_10 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn0_20p d70 trim0 n1_10 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0_21n d71 trim0 n1_10 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn0_21p d71 trim0_b n1_10 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0_22n d72 trim0_b n1_11 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn0_22p d72 trim0 n1_11 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0_23n d73 trim0 n1_11 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn0_23p d73 trim0_b n1_11 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0_24n d74 trim0_b n1_12 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn0_24p d74 trim0 n1_12 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0_25n d75 trim0 n1_12 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn0_25p d75 trim0_b n1_12 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0_26n d76 trim0_b n1_13 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn0_26p d76 trim0 n1_13 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0_27n d77 trim0 n1_13 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn0_27p d77 trim0_b n1_13 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0_28n d78 trim0_b n1_14 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn0_28p d78 trim0 n1_14 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0_29n d79 trim0 n1_14 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn0_29p d79 trim0_b n1_14 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0_30n d80 trim0_b n1_15 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn0_30p d80 trim0 n1_15 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0_31n d81 trim0 n1_15 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn0_31p d81 trim0_b n1_15 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1_0n n1_0 trim1_b n2_0 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn1_0p n1_0 trim1 n2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1_1n n1_1 trim1 n2_0 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn1_1p n1_1 trim1_b n2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1_2n n1_2 trim1_b n2_1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn1_2p n1_2 trim1 n2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1_3n n1_3 trim1 n2_1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn1_3p n1_3 trim1_b n2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1_4n n1_4 trim1_b n2_2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn1_4p n1_4 trim1 n2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1_5n n1_5 trim1 n2_2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn1_5p n1_5 trim1_b n2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1_6n n1_6 trim1_b n2_3 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn1_6p n1_6 trim1 n2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1_7n n1_7 trim1 n2_3 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn1_7p n1_7 trim1_b n2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1_8n n1_8 trim1_b n2_4 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn1_8p n1_8 trim1 n2_4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1_9n n1_9 trim1 n2_4 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn1_9p n1_9 trim1_b n2_4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1_10n n1_10 trim1_b n2_5 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn1_10p n1_10 trim1 n2_5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1_11n n1_11 trim1 n2_5 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn1_11p n1_11 trim1_b n2_5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1_12n n1_12 trim1_b n2_6 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn1_12p n1_12 trim1 n2_6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1_13n n1_13 trim1 n2_6 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn1_13p n1_13 trim1_b n2_6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1_14n n1_14 trim1_b n2_7 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn1_14p n1_14 trim1 n2_7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1_15n n1_15 trim1 n2_7 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn1_15p n1_15 trim1_b n2_7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2_0n n2_0 trim2_b n3_0 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn2_0p n2_0 trim2 n3_0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2_1n n2_1 trim2 n3_0 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn2_1p n2_1 trim2_b n3_0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2_2n n2_2 trim2_b n3_1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn2_2p n2_2 trim2 n3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2_3n n2_3 trim2 n3_1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn2_3p n2_3 trim2_b n3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2_4n n2_4 trim2_b n3_2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn2_4p n2_4 trim2 n3_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2_5n n2_5 trim2 n3_2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn2_5p n2_5 trim2_b n3_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2_6n n2_6 trim2_b n3_3 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn2_6p n2_6 trim2 n3_3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2_7n n2_7 trim2 n3_3 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn2_7p n2_7 trim2_b n3_3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn3_0n n3_0 trim3_b n4_0 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn3_0p n3_0 trim3 n4_0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn3_1n n3_1 trim3 n4_0 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn3_1p n3_1 trim3_b n4_0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn3_2n n3_2 trim3_b n4_1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn3_2p n3_2 trim3 n4_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn3_3n n3_3 trim3 n4_1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn3_3p n3_3 trim3_b n4_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn4_0n n4_0 trim4_b nsel vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn4_0p n4_0 trim4 nsel vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn4_1n n4_1 trim4 nsel vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=25.16 ps=25.16
xmn4_1p n4_1 trim4_b nsel vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Injector, negative side, 8 x 24.4 kohm = 195.4 kohm
xrin1 nsel ninj1 vss sky130_fd_pr__res_high_po w=0.35 l=23.6
xrin2 ninj1 ninj2 vss sky130_fd_pr__res_high_po w=0.35 l=23.6
xrin3 ninj2 ninj3 vss sky130_fd_pr__res_high_po w=0.35 l=23.6
xrin4 ninj3 ninj4 vss sky130_fd_pr__res_high_po w=0.35 l=23.6
xrin5 ninj4 ninj5 vss sky130_fd_pr__res_high_po w=0.35 l=23.6
xrin6 ninj5 ninj6 vss sky130_fd_pr__res_high_po w=0.35 l=23.6
xrin7 ninj6 ninj7 vss sky130_fd_pr__res_high_po w=0.35 l=23.6
xrin8 ninj7 outn vss sky130_fd_pr__res_high_po w=0.35 l=23.6
xcfn outn nsel sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45

* Wire loads (estimated)
c_wire_outp outp vss 10f
c_wire_outn outn vss 10f
c_wire_psel psel vss 5f
c_wire_nsel nsel vss 5f
c_bottom_psel psel vss 0.6f
c_bottom_nsel nsel vss 0.6f

.ends scaler_aux
