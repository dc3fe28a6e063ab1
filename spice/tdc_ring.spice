* tdc_ring: injection gate and 32 pulse-shrinking elements in one loop
.subckt tdc_ring pulse arm run dth3 dth2 dth1 dth0 vbias loop taken vdd vss
xinject pulse arm run loop stage0 taken vdd vss dth3 dth2 dth1 dth0 tdc_inject
xstage1 stage0 vbias stage1 vdd vss tdc_shrink_cell
xstage2 stage1 vbias stage2 vdd vss tdc_shrink_cell
xstage3 stage2 vbias stage3 vdd vss tdc_shrink_cell
xstage4 stage3 vbias stage4 vdd vss tdc_shrink_cell
xstage5 stage4 vbias stage5 vdd vss tdc_shrink_cell
xstage6 stage5 vbias stage6 vdd vss tdc_shrink_cell
xstage7 stage6 vbias stage7 vdd vss tdc_shrink_cell
xstage8 stage7 vbias stage8 vdd vss tdc_shrink_cell
xstage9 stage8 vbias stage9 vdd vss tdc_shrink_cell
xstage10 stage9 vbias stage10 vdd vss tdc_shrink_cell
xstage11 stage10 vbias stage11 vdd vss tdc_shrink_cell
xstage12 stage11 vbias stage12 vdd vss tdc_shrink_cell
xstage13 stage12 vbias stage13 vdd vss tdc_shrink_cell
xstage14 stage13 vbias stage14 vdd vss tdc_shrink_cell
xstage15 stage14 vbias stage15 vdd vss tdc_shrink_cell
xstage16 stage15 vbias stage16 vdd vss tdc_shrink_cell
xstage17 stage16 vbias stage17 vdd vss tdc_shrink_cell
xstage18 stage17 vbias stage18 vdd vss tdc_shrink_cell
xstage19 stage18 vbias stage19 vdd vss tdc_shrink_cell
xstage20 stage19 vbias stage20 vdd vss tdc_shrink_cell
xstage21 stage20 vbias stage21 vdd vss tdc_shrink_cell
xstage22 stage21 vbias stage22 vdd vss tdc_shrink_cell
xstage23 stage22 vbias stage23 vdd vss tdc_shrink_cell
xstage24 stage23 vbias stage24 vdd vss tdc_shrink_cell
xstage25 stage24 vbias stage25 vdd vss tdc_shrink_cell
xstage26 stage25 vbias stage26 vdd vss tdc_shrink_cell
xstage27 stage26 vbias stage27 vdd vss tdc_shrink_cell
xstage28 stage27 vbias stage28 vdd vss tdc_shrink_cell
xstage29 stage28 vbias stage29 vdd vss tdc_shrink_cell
xstage30 stage29 vbias stage30 vdd vss tdc_shrink_cell
xstage31 stage30 vbias stage31 vdd vss tdc_shrink_cell
xstage32 stage31 vbias loop vdd vss tdc_shrink_cell
* dummies at the row ends of the drawn array: input on vss, output open
xdummy1 vss vbias dummy1 vdd vss tdc_shrink_cell
xdummy2 vss vbias dummy2 vdd vss tdc_shrink_cell
xdummy3 vss vbias dummy3 vdd vss tdc_shrink_cell
xdummy4 vss vbias dummy4 vdd vss tdc_shrink_cell
.ends tdc_ring
