** bootstrap_switch case for the layout tests
.subckt bootstrap_switch vin vout pre trk hld hldd pd vdd vss
*.PININFO vin:I vout:O pre:I trk:I hld:I hldd:I pd:I vdd:B vss:B
XM1 vout gate vin pwsw sg13_hv_nmos w=0.7u l=0.6u ng=2
XMwp pwsw hldd vss vss sg13_hv_nmos w=1u l=0.6u ng=1
XMwk pwsw gate vin pwsw sg13_hv_nmos w=0.6u l=0.6u ng=1
XMbin vin gate bot bot sg13_hv_nmos w=2u l=0.6u ng=1
XMpb pg gate bot bot sg13_hv_nmos w=0.6u l=0.6u ng=1
XMpt pg trk bot bot sg13_hv_nmos w=3u l=0.6u ng=1
XMqn qg pg bot bot sg13_hv_nmos w=0.3u l=1u ng=1
XMc gate vdd casc casc sg13_hv_nmos w=8u l=0.6u ng=2
XMd casc hld vss vss sg13_hv_nmos w=8u l=0.6u ng=2
XMb bot hldd vss vss sg13_hv_nmos w=8u l=0.6u ng=4
XMp top qg vp nwp sg13_hv_pmos w=2u l=0.5u ng=1
XMw3 nwp qg vdd nwp sg13_hv_pmos w=0.6u l=0.5u ng=1
XMw4 nwp vdd top nwp sg13_hv_pmos w=0.6u l=0.5u ng=1
XMs gate pg top top sg13_hv_pmos w=2u l=0.5u ng=1
XMqp qg pg top top sg13_hv_pmos w=1u l=0.5u ng=1
XMpu pg gate vr vdd sg13_hv_pmos w=4u l=0.5u ng=1
XMk casc hld vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
XMtn vout pre vin vss sg13_hv_nmos w=2u l=0.6u ng=1
XMtp vin preb vout vdd sg13_hv_pmos w=4u l=0.5u ng=1
XMin preb pre vss vss sg13_hv_nmos w=4u l=0.6u ng=1
XMip preb pre vdd vdd sg13_hv_pmos w=8u l=0.5u ng=1
XMpd vp pd vr vdd sg13_hv_pmos w=4u l=0.5u ng=1
XMr vr vss vdd vdd sg13_hv_pmos w=6u l=0.5u ng=1
XMvb vp trk preb vss sg13_hv_nmos w=0.3u l=2u ng=1
XMcb casc trk preb vss sg13_hv_nmos w=0.4u l=2u ng=1
XCb top bot cap_cmim w=24u l=24u
XD1 pwsw vdd vss isolbox l=9.5u w=8.5u
XD2 bot vdd vss isolbox l=12.5u w=11u
XD3 casc vdd vss isolbox l=8u w=9.5u
.ends
