* cml_row_limit: the longest row that one cml_bias_1 serves, written by flow/row_load.py
* 536.16 um of Metal3 track 0.5 um wide at 118.2 mohm a square (125 C): 60.96 um across the bias cell,
* then a tap every 14.4 um. Taps 1 to 32 hold a current source as in every cell, and the
* bench puts tail 33 on the far tap. The collectors share the network of cml_row_load.
.subckt cml_row_limit VB VCC VEE far
XQpair1 VCC VCC pair VEE npn13G2 Nx=8
XQpair2 VCC VCC pair VEE npn13G2 Nx=8
XQpair3 VCC VCC pair VEE npn13G2 Nx=8
XQpair4 VCC VCC pair VEE npn13G2 Nx=8
XRpair pair collector VEE rppd w=1.8u l=6u b=0 m=32
Rtrack0 VB track0 14.409
Ctrack0 track0 VEE 4.19f
Rtrack1 track0 track1 3.404
Ctrack1 track1 VEE 0.99f
XQsource1 collector track1 degen1 VEE npn13G2 Nx=1
XRsource1 degen1 VEE VEE rppd w=1.8u l=1.47u b=0
Rtrack2 track1 track2 3.404
Ctrack2 track2 VEE 0.99f
XQsource2 collector track2 degen2 VEE npn13G2 Nx=1
XRsource2 degen2 VEE VEE rppd w=1.8u l=1.47u b=0
Rtrack3 track2 track3 3.404
Ctrack3 track3 VEE 0.99f
XQsource3 collector track3 degen3 VEE npn13G2 Nx=1
XRsource3 degen3 VEE VEE rppd w=1.8u l=1.47u b=0
Rtrack4 track3 track4 3.404
Ctrack4 track4 VEE 0.99f
XQsource4 collector track4 degen4 VEE npn13G2 Nx=1
XRsource4 degen4 VEE VEE rppd w=1.8u l=1.47u b=0
Rtrack5 track4 track5 3.404
Ctrack5 track5 VEE 0.99f
XQsource5 collector track5 degen5 VEE npn13G2 Nx=1
XRsource5 degen5 VEE VEE rppd w=1.8u l=1.47u b=0
Rtrack6 track5 track6 3.404
Ctrack6 track6 VEE 0.99f
XQsource6 collector track6 degen6 VEE npn13G2 Nx=1
XRsource6 degen6 VEE VEE rppd w=1.8u l=1.47u b=0
Rtrack7 track6 track7 3.404
Ctrack7 track7 VEE 0.99f
XQsource7 collector track7 degen7 VEE npn13G2 Nx=1
XRsource7 degen7 VEE VEE rppd w=1.8u l=1.47u b=0
Rtrack8 track7 track8 3.404
Ctrack8 track8 VEE 0.99f
XQsource8 collector track8 degen8 VEE npn13G2 Nx=1
XRsource8 degen8 VEE VEE rppd w=1.8u l=1.47u b=0
Rtrack9 track8 track9 3.404
Ctrack9 track9 VEE 0.99f
XQsource9 collector track9 degen9 VEE npn13G2 Nx=1
XRsource9 degen9 VEE VEE rppd w=1.8u l=1.47u b=0
Rtrack10 track9 track10 3.404
Ctrack10 track10 VEE 0.99f
XQsource10 collector track10 degen10 VEE npn13G2 Nx=1
XRsource10 degen10 VEE VEE rppd w=1.8u l=1.47u b=0
Rtrack11 track10 track11 3.404
Ctrack11 track11 VEE 0.99f
XQsource11 collector track11 degen11 VEE npn13G2 Nx=1
XRsource11 degen11 VEE VEE rppd w=1.8u l=1.47u b=0
Rtrack12 track11 track12 3.404
Ctrack12 track12 VEE 0.99f
XQsource12 collector track12 degen12 VEE npn13G2 Nx=1
XRsource12 degen12 VEE VEE rppd w=1.8u l=1.47u b=0
Rtrack13 track12 track13 3.404
Ctrack13 track13 VEE 0.99f
XQsource13 collector track13 degen13 VEE npn13G2 Nx=1
XRsource13 degen13 VEE VEE rppd w=1.8u l=1.47u b=0
Rtrack14 track13 track14 3.404
Ctrack14 track14 VEE 0.99f
XQsource14 collector track14 degen14 VEE npn13G2 Nx=1
XRsource14 degen14 VEE VEE rppd w=1.8u l=1.47u b=0
Rtrack15 track14 track15 3.404
Ctrack15 track15 VEE 0.99f
XQsource15 collector track15 degen15 VEE npn13G2 Nx=1
XRsource15 degen15 VEE VEE rppd w=1.8u l=1.47u b=0
Rtrack16 track15 track16 3.404
Ctrack16 track16 VEE 0.99f
XQsource16 collector track16 degen16 VEE npn13G2 Nx=1
XRsource16 degen16 VEE VEE rppd w=1.8u l=1.47u b=0
Rtrack17 track16 track17 3.404
Ctrack17 track17 VEE 0.99f
XQsource17 collector track17 degen17 VEE npn13G2 Nx=1
XRsource17 degen17 VEE VEE rppd w=1.8u l=1.47u b=0
Rtrack18 track17 track18 3.404
Ctrack18 track18 VEE 0.99f
XQsource18 collector track18 degen18 VEE npn13G2 Nx=1
XRsource18 degen18 VEE VEE rppd w=1.8u l=1.47u b=0
Rtrack19 track18 track19 3.404
Ctrack19 track19 VEE 0.99f
XQsource19 collector track19 degen19 VEE npn13G2 Nx=1
XRsource19 degen19 VEE VEE rppd w=1.8u l=1.47u b=0
Rtrack20 track19 track20 3.404
Ctrack20 track20 VEE 0.99f
XQsource20 collector track20 degen20 VEE npn13G2 Nx=1
XRsource20 degen20 VEE VEE rppd w=1.8u l=1.47u b=0
Rtrack21 track20 track21 3.404
Ctrack21 track21 VEE 0.99f
XQsource21 collector track21 degen21 VEE npn13G2 Nx=1
XRsource21 degen21 VEE VEE rppd w=1.8u l=1.47u b=0
Rtrack22 track21 track22 3.404
Ctrack22 track22 VEE 0.99f
XQsource22 collector track22 degen22 VEE npn13G2 Nx=1
XRsource22 degen22 VEE VEE rppd w=1.8u l=1.47u b=0
Rtrack23 track22 track23 3.404
Ctrack23 track23 VEE 0.99f
XQsource23 collector track23 degen23 VEE npn13G2 Nx=1
XRsource23 degen23 VEE VEE rppd w=1.8u l=1.47u b=0
Rtrack24 track23 track24 3.404
Ctrack24 track24 VEE 0.99f
XQsource24 collector track24 degen24 VEE npn13G2 Nx=1
XRsource24 degen24 VEE VEE rppd w=1.8u l=1.47u b=0
Rtrack25 track24 track25 3.404
Ctrack25 track25 VEE 0.99f
XQsource25 collector track25 degen25 VEE npn13G2 Nx=1
XRsource25 degen25 VEE VEE rppd w=1.8u l=1.47u b=0
Rtrack26 track25 track26 3.404
Ctrack26 track26 VEE 0.99f
XQsource26 collector track26 degen26 VEE npn13G2 Nx=1
XRsource26 degen26 VEE VEE rppd w=1.8u l=1.47u b=0
Rtrack27 track26 track27 3.404
Ctrack27 track27 VEE 0.99f
XQsource27 collector track27 degen27 VEE npn13G2 Nx=1
XRsource27 degen27 VEE VEE rppd w=1.8u l=1.47u b=0
Rtrack28 track27 track28 3.404
Ctrack28 track28 VEE 0.99f
XQsource28 collector track28 degen28 VEE npn13G2 Nx=1
XRsource28 degen28 VEE VEE rppd w=1.8u l=1.47u b=0
Rtrack29 track28 track29 3.404
Ctrack29 track29 VEE 0.99f
XQsource29 collector track29 degen29 VEE npn13G2 Nx=1
XRsource29 degen29 VEE VEE rppd w=1.8u l=1.47u b=0
Rtrack30 track29 track30 3.404
Ctrack30 track30 VEE 0.99f
XQsource30 collector track30 degen30 VEE npn13G2 Nx=1
XRsource30 degen30 VEE VEE rppd w=1.8u l=1.47u b=0
Rtrack31 track30 track31 3.404
Ctrack31 track31 VEE 0.99f
XQsource31 collector track31 degen31 VEE npn13G2 Nx=1
XRsource31 degen31 VEE VEE rppd w=1.8u l=1.47u b=0
Rtrack32 track31 track32 3.404
Ctrack32 track32 VEE 0.99f
XQsource32 collector track32 degen32 VEE npn13G2 Nx=1
XRsource32 degen32 VEE VEE rppd w=1.8u l=1.47u b=0
Rtrack33 track32 far 3.404
Ctrack33 far VEE 0.99f
.ends cml_row_limit
