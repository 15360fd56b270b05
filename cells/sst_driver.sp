.subckt sst_driver dm dmb dp dpb post0 post1 post2 post3 post4 post5 post6 post7 post8 post9 post10 post11 post12 post13 idle pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 txp txn vdrv vdd vss

* code lines for the slices
Xcode pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6
+ pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 pdv4 pdv5 pdv6 vdrv vdd vss codebuf

* txp: 17 main slices, then 14 half slices on the post code
Xprepm dm dp vss idle gupm gdpm vdd vss predriver mult=34
Xslcpm txp vdrv gupm gdpm pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 pdv4 pdv5 pdv6 vdd vss sst_slice mult=34
Xprep0 dm dp post0 idle gup0 gdp0 vdd vss predriver
Xslcp0 txp vdrv gup0 gdp0 pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 pdv4 pdv5 pdv6 vdd vss sst_slice
Xprep1 dm dp post1 idle gup1 gdp1 vdd vss predriver
Xslcp1 txp vdrv gup1 gdp1 pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 pdv4 pdv5 pdv6 vdd vss sst_slice
Xprep2 dm dp post2 idle gup2 gdp2 vdd vss predriver
Xslcp2 txp vdrv gup2 gdp2 pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 pdv4 pdv5 pdv6 vdd vss sst_slice
Xprep3 dm dp post3 idle gup3 gdp3 vdd vss predriver
Xslcp3 txp vdrv gup3 gdp3 pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 pdv4 pdv5 pdv6 vdd vss sst_slice
Xprep4 dm dp post4 idle gup4 gdp4 vdd vss predriver
Xslcp4 txp vdrv gup4 gdp4 pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 pdv4 pdv5 pdv6 vdd vss sst_slice
Xprep5 dm dp post5 idle gup5 gdp5 vdd vss predriver
Xslcp5 txp vdrv gup5 gdp5 pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 pdv4 pdv5 pdv6 vdd vss sst_slice
Xprep6 dm dp post6 idle gup6 gdp6 vdd vss predriver
Xslcp6 txp vdrv gup6 gdp6 pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 pdv4 pdv5 pdv6 vdd vss sst_slice
Xprep7 dm dp post7 idle gup7 gdp7 vdd vss predriver
Xslcp7 txp vdrv gup7 gdp7 pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 pdv4 pdv5 pdv6 vdd vss sst_slice
Xprep8 dm dp post8 idle gup8 gdp8 vdd vss predriver
Xslcp8 txp vdrv gup8 gdp8 pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 pdv4 pdv5 pdv6 vdd vss sst_slice
Xprep9 dm dp post9 idle gup9 gdp9 vdd vss predriver
Xslcp9 txp vdrv gup9 gdp9 pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 pdv4 pdv5 pdv6 vdd vss sst_slice
Xprep10 dm dp post10 idle gup10 gdp10 vdd vss predriver
Xslcp10 txp vdrv gup10 gdp10 pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 pdv4 pdv5 pdv6 vdd vss sst_slice
Xprep11 dm dp post11 idle gup11 gdp11 vdd vss predriver
Xslcp11 txp vdrv gup11 gdp11 pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 pdv4 pdv5 pdv6 vdd vss sst_slice
Xprep12 dm dp post12 idle gup12 gdp12 vdd vss predriver
Xslcp12 txp vdrv gup12 gdp12 pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 pdv4 pdv5 pdv6 vdd vss sst_slice
Xprep13 dm dp post13 idle gup13 gdp13 vdd vss predriver
Xslcp13 txp vdrv gup13 gdp13 pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 pdv4 pdv5 pdv6 vdd vss sst_slice

* txn: 17 main slices, then 14 half slices on the post code
Xprenm dmb dpb vss idle gunm gdnm vdd vss predriver mult=34
Xslcnm txn vdrv gunm gdnm pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 pdv4 pdv5 pdv6 vdd vss sst_slice mult=34
Xpren0 dmb dpb post0 idle gun0 gdn0 vdd vss predriver
Xslcn0 txn vdrv gun0 gdn0 pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 pdv4 pdv5 pdv6 vdd vss sst_slice
Xpren1 dmb dpb post1 idle gun1 gdn1 vdd vss predriver
Xslcn1 txn vdrv gun1 gdn1 pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 pdv4 pdv5 pdv6 vdd vss sst_slice
Xpren2 dmb dpb post2 idle gun2 gdn2 vdd vss predriver
Xslcn2 txn vdrv gun2 gdn2 pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 pdv4 pdv5 pdv6 vdd vss sst_slice
Xpren3 dmb dpb post3 idle gun3 gdn3 vdd vss predriver
Xslcn3 txn vdrv gun3 gdn3 pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 pdv4 pdv5 pdv6 vdd vss sst_slice
Xpren4 dmb dpb post4 idle gun4 gdn4 vdd vss predriver
Xslcn4 txn vdrv gun4 gdn4 pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 pdv4 pdv5 pdv6 vdd vss sst_slice
Xpren5 dmb dpb post5 idle gun5 gdn5 vdd vss predriver
Xslcn5 txn vdrv gun5 gdn5 pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 pdv4 pdv5 pdv6 vdd vss sst_slice
Xpren6 dmb dpb post6 idle gun6 gdn6 vdd vss predriver
Xslcn6 txn vdrv gun6 gdn6 pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 pdv4 pdv5 pdv6 vdd vss sst_slice
Xpren7 dmb dpb post7 idle gun7 gdn7 vdd vss predriver
Xslcn7 txn vdrv gun7 gdn7 pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 pdv4 pdv5 pdv6 vdd vss sst_slice
Xpren8 dmb dpb post8 idle gun8 gdn8 vdd vss predriver
Xslcn8 txn vdrv gun8 gdn8 pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 pdv4 pdv5 pdv6 vdd vss sst_slice
Xpren9 dmb dpb post9 idle gun9 gdn9 vdd vss predriver
Xslcn9 txn vdrv gun9 gdn9 pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 pdv4 pdv5 pdv6 vdd vss sst_slice
Xpren10 dmb dpb post10 idle gun10 gdn10 vdd vss predriver
Xslcn10 txn vdrv gun10 gdn10 pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 pdv4 pdv5 pdv6 vdd vss sst_slice
Xpren11 dmb dpb post11 idle gun11 gdn11 vdd vss predriver
Xslcn11 txn vdrv gun11 gdn11 pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 pdv4 pdv5 pdv6 vdd vss sst_slice
Xpren12 dmb dpb post12 idle gun12 gdn12 vdd vss predriver
Xslcn12 txn vdrv gun12 gdn12 pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 pdv4 pdv5 pdv6 vdd vss sst_slice
Xpren13 dmb dpb post13 idle gun13 gdn13 vdd vss predriver
Xslcn13 txn vdrv gun13 gdn13 pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 pdv4 pdv5 pdv6 vdd vss sst_slice

* wire loads, the main nets carry 34 gate lines each and the code lines 96
Cw_pub0 pub0 vss {96*0.15f*cap_scale*wire_scale}
Cw_pub1 pub1 vss {96*0.15f*cap_scale*wire_scale}
Cw_pub2 pub2 vss {96*0.15f*cap_scale*wire_scale}
Cw_pub3 pub3 vss {96*0.15f*cap_scale*wire_scale}
Cw_pub4 pub4 vss {96*0.15f*cap_scale*wire_scale}
Cw_pub5 pub5 vss {96*0.15f*cap_scale*wire_scale}
Cw_pub6 pub6 vss {96*0.15f*cap_scale*wire_scale}
Cw_pdv0 pdv0 vss {96*0.15f*cap_scale*wire_scale}
Cw_pdv1 pdv1 vss {96*0.15f*cap_scale*wire_scale}
Cw_pdv2 pdv2 vss {96*0.15f*cap_scale*wire_scale}
Cw_pdv3 pdv3 vss {96*0.15f*cap_scale*wire_scale}
Cw_pdv4 pdv4 vss {96*0.15f*cap_scale*wire_scale}
Cw_pdv5 pdv5 vss {96*0.15f*cap_scale*wire_scale}
Cw_pdv6 pdv6 vss {96*0.15f*cap_scale*wire_scale}
Cw_gupm gupm vss {34*0.15f*cap_scale*wire_scale}
Cw_gup0 gup0 vss {0.15f*cap_scale*wire_scale}
Cw_gup1 gup1 vss {0.15f*cap_scale*wire_scale}
Cw_gup2 gup2 vss {0.15f*cap_scale*wire_scale}
Cw_gup3 gup3 vss {0.15f*cap_scale*wire_scale}
Cw_gup4 gup4 vss {0.15f*cap_scale*wire_scale}
Cw_gup5 gup5 vss {0.15f*cap_scale*wire_scale}
Cw_gup6 gup6 vss {0.15f*cap_scale*wire_scale}
Cw_gup7 gup7 vss {0.15f*cap_scale*wire_scale}
Cw_gup8 gup8 vss {0.15f*cap_scale*wire_scale}
Cw_gup9 gup9 vss {0.15f*cap_scale*wire_scale}
Cw_gup10 gup10 vss {0.15f*cap_scale*wire_scale}
Cw_gup11 gup11 vss {0.15f*cap_scale*wire_scale}
Cw_gup12 gup12 vss {0.15f*cap_scale*wire_scale}
Cw_gup13 gup13 vss {0.15f*cap_scale*wire_scale}
Cw_gdpm gdpm vss {34*0.15f*cap_scale*wire_scale}
Cw_gdp0 gdp0 vss {0.15f*cap_scale*wire_scale}
Cw_gdp1 gdp1 vss {0.15f*cap_scale*wire_scale}
Cw_gdp2 gdp2 vss {0.15f*cap_scale*wire_scale}
Cw_gdp3 gdp3 vss {0.15f*cap_scale*wire_scale}
Cw_gdp4 gdp4 vss {0.15f*cap_scale*wire_scale}
Cw_gdp5 gdp5 vss {0.15f*cap_scale*wire_scale}
Cw_gdp6 gdp6 vss {0.15f*cap_scale*wire_scale}
Cw_gdp7 gdp7 vss {0.15f*cap_scale*wire_scale}
Cw_gdp8 gdp8 vss {0.15f*cap_scale*wire_scale}
Cw_gdp9 gdp9 vss {0.15f*cap_scale*wire_scale}
Cw_gdp10 gdp10 vss {0.15f*cap_scale*wire_scale}
Cw_gdp11 gdp11 vss {0.15f*cap_scale*wire_scale}
Cw_gdp12 gdp12 vss {0.15f*cap_scale*wire_scale}
Cw_gdp13 gdp13 vss {0.15f*cap_scale*wire_scale}
Cw_gunm gunm vss {34*0.15f*cap_scale*wire_scale}
Cw_gun0 gun0 vss {0.15f*cap_scale*wire_scale}
Cw_gun1 gun1 vss {0.15f*cap_scale*wire_scale}
Cw_gun2 gun2 vss {0.15f*cap_scale*wire_scale}
Cw_gun3 gun3 vss {0.15f*cap_scale*wire_scale}
Cw_gun4 gun4 vss {0.15f*cap_scale*wire_scale}
Cw_gun5 gun5 vss {0.15f*cap_scale*wire_scale}
Cw_gun6 gun6 vss {0.15f*cap_scale*wire_scale}
Cw_gun7 gun7 vss {0.15f*cap_scale*wire_scale}
Cw_gun8 gun8 vss {0.15f*cap_scale*wire_scale}
Cw_gun9 gun9 vss {0.15f*cap_scale*wire_scale}
Cw_gun10 gun10 vss {0.15f*cap_scale*wire_scale}
Cw_gun11 gun11 vss {0.15f*cap_scale*wire_scale}
Cw_gun12 gun12 vss {0.15f*cap_scale*wire_scale}
Cw_gun13 gun13 vss {0.15f*cap_scale*wire_scale}
Cw_gdnm gdnm vss {34*0.15f*cap_scale*wire_scale}
Cw_gdn0 gdn0 vss {0.15f*cap_scale*wire_scale}
Cw_gdn1 gdn1 vss {0.15f*cap_scale*wire_scale}
Cw_gdn2 gdn2 vss {0.15f*cap_scale*wire_scale}
Cw_gdn3 gdn3 vss {0.15f*cap_scale*wire_scale}
Cw_gdn4 gdn4 vss {0.15f*cap_scale*wire_scale}
Cw_gdn5 gdn5 vss {0.15f*cap_scale*wire_scale}
Cw_gdn6 gdn6 vss {0.15f*cap_scale*wire_scale}
Cw_gdn7 gdn7 vss {0.15f*cap_scale*wire_scale}
Cw_gdn8 gdn8 vss {0.15f*cap_scale*wire_scale}
Cw_gdn9 gdn9 vss {0.15f*cap_scale*wire_scale}
Cw_gdn10 gdn10 vss {0.15f*cap_scale*wire_scale}
Cw_gdn11 gdn11 vss {0.15f*cap_scale*wire_scale}
Cw_gdn12 gdn12 vss {0.15f*cap_scale*wire_scale}
Cw_gdn13 gdn13 vss {0.15f*cap_scale*wire_scale}

.ends sst_driver
