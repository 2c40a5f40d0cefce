v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 370 -780 390 -780 {lab=vdd}
N 390 -810 390 -780 {lab=vdd}
N 370 -810 390 -810 {lab=vdd}
N 370 -900 370 -810 {lab=vdd}
N 570 -780 590 -780 {lab=vdd}
N 590 -810 590 -780 {lab=vdd}
N 570 -810 590 -810 {lab=vdd}
N 570 -900 570 -810 {lab=vdd}
N 770 -780 790 -780 {lab=vdd}
N 790 -810 790 -780 {lab=vdd}
N 770 -810 790 -810 {lab=vdd}
N 770 -900 770 -810 {lab=vdd}
N 330 -780 330 -720 {lab=ib_buf}
N 530 -780 530 -720 {lab=ib_buf}
N 730 -780 730 -720 {lab=ib_buf}
N 270 -720 330 -720 {lab=ib_buf}
N 330 -720 530 -720 {lab=ib_buf}
N 530 -720 730 -720 {lab=ib_buf}
N -600 0 -400 0 {lab=inp}
N -400 0 20 0 {lab=inp}
N 20 0 120 0 {lab=inp}
N 120 0 220 0 {lab=inp}
N 220 0 320 0 {lab=inp}
N 320 0 980 0 {lab=inp}
N 980 0 1020 0 {lab=inp}
N -600 100 -140 100 {lab=inn}
N -140 100 420 100 {lab=inn}
N 420 100 520 100 {lab=inn}
N 520 100 620 100 {lab=inn}
N 620 100 720 100 {lab=inn}
N 720 100 1130 100 {lab=inn}
N 1130 100 1720 100 {lab=inn}
N -400 0 -400 370 {lab=inp}
N -140 100 -140 370 {lab=inn}
N 20 900 40 900 {lab=vss}
N 40 900 40 930 {lab=vss}
N 20 930 40 930 {lab=vss}
N 20 930 20 1100 {lab=vss}
N 20 0 20 870 {lab=inp}
N -20 900 -20 980 {lab=kk}
N 120 900 140 900 {lab=vss}
N 140 900 140 930 {lab=vss}
N 120 930 140 930 {lab=vss}
N 120 930 120 1100 {lab=vss}
N 120 0 120 870 {lab=inp}
N 80 900 80 980 {lab=kk}
N 220 900 240 900 {lab=vss}
N 240 900 240 930 {lab=vss}
N 220 930 240 930 {lab=vss}
N 220 930 220 1100 {lab=vss}
N 220 0 220 870 {lab=inp}
N 180 900 180 980 {lab=kk}
N 320 900 340 900 {lab=vss}
N 340 900 340 930 {lab=vss}
N 320 930 340 930 {lab=vss}
N 320 930 320 1100 {lab=vss}
N 320 0 320 870 {lab=inp}
N 280 900 280 980 {lab=kk}
N 420 900 440 900 {lab=vss}
N 440 900 440 930 {lab=vss}
N 420 930 440 930 {lab=vss}
N 420 930 420 1100 {lab=vss}
N 420 100 420 870 {lab=inn}
N 380 900 380 980 {lab=kk}
N 520 900 540 900 {lab=vss}
N 540 900 540 930 {lab=vss}
N 520 930 540 930 {lab=vss}
N 520 930 520 1100 {lab=vss}
N 520 100 520 870 {lab=inn}
N 480 900 480 980 {lab=kk}
N 620 900 640 900 {lab=vss}
N 640 900 640 930 {lab=vss}
N 620 930 640 930 {lab=vss}
N 620 930 620 1100 {lab=vss}
N 620 100 620 870 {lab=inn}
N 580 900 580 980 {lab=kk}
N 720 900 740 900 {lab=vss}
N 740 900 740 930 {lab=vss}
N 720 930 740 930 {lab=vss}
N 720 930 720 1100 {lab=vss}
N 720 100 720 870 {lab=inn}
N 680 900 680 980 {lab=kk}
N 1020 -220 1020 0 {lab=inp}
N 980 -250 980 -180 {lab=G}
N 1020 -250 1040 -250 {lab=vss}
N 1040 -250 1040 -200 {lab=vss}
N 1720 -220 1720 100 {lab=inn}
N 1680 -250 1680 -180 {lab=G}
N 1720 -250 1740 -250 {lab=vss}
N 1740 -250 1740 -200 {lab=vss}
N 570 -750 570 -180 {lab=G}
N 570 -180 980 -180 {lab=G}
N 980 -180 1520 -180 {lab=G}
N 1520 -180 1540 -180 {lab=G}
N 1540 -180 1680 -180 {lab=G}
N 1520 -180 1520 440 {lab=G}
N 1520 440 1520 470 {lab=G}
N 1020 -780 1040 -780 {lab=vdd}
N 1040 -810 1040 -780 {lab=vdd}
N 1020 -810 1040 -810 {lab=vdd}
N 1020 -900 1020 -810 {lab=vdd}
N 1020 -750 1020 -700 {lab=x1a}
N 1020 -700 1020 -670 {lab=x1a}
N 1020 -640 1050 -640 {lab=vdd}
N 1050 -900 1050 -640 {lab=vdd}
N 980 -840 980 -780 {lab=d1}
N 980 -640 980 -580 {lab=vb_pcas}
N 1170 -780 1190 -780 {lab=vdd}
N 1190 -810 1190 -780 {lab=vdd}
N 1170 -810 1190 -810 {lab=vdd}
N 1170 -900 1170 -810 {lab=vdd}
N 1170 -750 1170 -700 {lab=x1b}
N 1170 -700 1170 -670 {lab=x1b}
N 1170 -640 1200 -640 {lab=vdd}
N 1200 -900 1200 -640 {lab=vdd}
N 1130 -840 1130 -780 {lab=d1}
N 1130 -640 1130 -580 {lab=vb_pcas}
N 1320 -780 1340 -780 {lab=vdd}
N 1340 -810 1340 -780 {lab=vdd}
N 1320 -810 1340 -810 {lab=vdd}
N 1320 -900 1320 -810 {lab=vdd}
N 1320 -750 1320 -700 {lab=x1c}
N 1320 -700 1320 -670 {lab=x1c}
N 1320 -640 1350 -640 {lab=vdd}
N 1350 -900 1350 -640 {lab=vdd}
N 1280 -840 1280 -780 {lab=d1}
N 1280 -640 1280 -580 {lab=vb_pcas}
N 980 -840 1130 -840 {lab=d1}
N 1130 -840 1280 -840 {lab=d1}
N 980 -580 1130 -580 {lab=vb_pcas}
N 1130 -580 1280 -580 {lab=vb_pcas}
N 960 -840 980 -840 {lab=d1}
N 960 -840 960 -720 {lab=d1}
N 960 -720 960 -500 {lab=d1}
N 960 -500 1020 -500 {lab=d1}
N 1720 -780 1740 -780 {lab=vdd}
N 1740 -810 1740 -780 {lab=vdd}
N 1720 -810 1740 -810 {lab=vdd}
N 1720 -900 1720 -810 {lab=vdd}
N 1720 -750 1720 -700 {lab=x2a}
N 1720 -700 1720 -670 {lab=x2a}
N 1720 -640 1750 -640 {lab=vdd}
N 1750 -900 1750 -640 {lab=vdd}
N 1680 -840 1680 -780 {lab=d2}
N 1680 -640 1680 -580 {lab=vb_pcas}
N 1870 -780 1890 -780 {lab=vdd}
N 1890 -810 1890 -780 {lab=vdd}
N 1870 -810 1890 -810 {lab=vdd}
N 1870 -900 1870 -810 {lab=vdd}
N 1870 -750 1870 -700 {lab=x2b}
N 1870 -700 1870 -670 {lab=x2b}
N 1870 -640 1900 -640 {lab=vdd}
N 1900 -900 1900 -640 {lab=vdd}
N 1830 -840 1830 -780 {lab=d2}
N 1830 -640 1830 -580 {lab=vb_pcas}
N 2020 -780 2040 -780 {lab=vdd}
N 2040 -810 2040 -780 {lab=vdd}
N 2020 -810 2040 -810 {lab=vdd}
N 2020 -900 2020 -810 {lab=vdd}
N 2020 -750 2020 -700 {lab=x2c}
N 2020 -700 2020 -670 {lab=x2c}
N 2020 -640 2050 -640 {lab=vdd}
N 2050 -900 2050 -640 {lab=vdd}
N 1980 -840 1980 -780 {lab=d2}
N 1980 -640 1980 -580 {lab=vb_pcas}
N 1680 -840 1830 -840 {lab=d2}
N 1830 -840 1980 -840 {lab=d2}
N 1680 -580 1830 -580 {lab=vb_pcas}
N 1830 -580 1980 -580 {lab=vb_pcas}
N 1660 -840 1680 -840 {lab=d2}
N 1660 -840 1660 -720 {lab=d2}
N 1660 -720 1660 -500 {lab=d2}
N 1660 -500 1720 -500 {lab=d2}
N 1020 -610 1020 -500 {lab=d1}
N 1020 -500 1020 -280 {lab=d1}
N 1720 -610 1720 -500 {lab=d2}
N 1720 -500 1720 -280 {lab=d2}
N 1320 -610 1320 -470 {lab=f1}
N 1320 -470 1490 -470 {lab=f1}
N 1490 -470 2720 -470 {lab=f1}
N 2020 -610 2020 -440 {lab=f2}
N 2020 -440 3070 -440 {lab=f2}
N 1170 -610 1170 -410 {lab=sum_n}
N 1170 -410 3220 -410 {lab=sum_n}
N 3220 -410 3750 -410 {lab=sum_n}
N 1870 -610 1870 -380 {lab=sum_p}
N 1870 -380 2870 -380 {lab=sum_p}
N 2870 -380 3750 -380 {lab=sum_p}
N 2720 800 2740 800 {lab=vss}
N 2740 800 2740 830 {lab=vss}
N 2720 830 2740 830 {lab=vss}
N 2720 830 2720 1100 {lab=vss}
N 2870 800 2890 800 {lab=vss}
N 2890 800 2890 830 {lab=vss}
N 2870 830 2890 830 {lab=vss}
N 2870 830 2870 1100 {lab=vss}
N 2720 630 2720 730 {lab=z1a}
N 2720 730 2720 770 {lab=z1a}
N 2720 600 2750 600 {lab=vss}
N 2750 600 2750 1100 {lab=vss}
N 2680 540 2680 600 {lab=vb_ncas}
N 2680 800 2680 860 {lab=f1}
N 2870 630 2870 730 {lab=z1b}
N 2870 730 2870 770 {lab=z1b}
N 2870 600 2900 600 {lab=vss}
N 2900 600 2900 1100 {lab=vss}
N 2830 540 2830 600 {lab=vb_ncas}
N 2830 800 2830 860 {lab=f1}
N 2680 540 2830 540 {lab=vb_ncas}
N 2680 860 2830 860 {lab=f1}
N 2660 860 2680 860 {lab=f1}
N 2660 500 2660 860 {lab=f1}
N 2660 500 2720 500 {lab=f1}
N 2720 -470 2720 500 {lab=f1}
N 2720 500 2720 570 {lab=f1}
N 2870 -380 2870 570 {lab=sum_p}
N 3070 800 3090 800 {lab=vss}
N 3090 800 3090 830 {lab=vss}
N 3070 830 3090 830 {lab=vss}
N 3070 830 3070 1100 {lab=vss}
N 3220 800 3240 800 {lab=vss}
N 3240 800 3240 830 {lab=vss}
N 3220 830 3240 830 {lab=vss}
N 3220 830 3220 1100 {lab=vss}
N 3070 630 3070 730 {lab=z2a}
N 3070 730 3070 770 {lab=z2a}
N 3070 600 3100 600 {lab=vss}
N 3100 600 3100 1100 {lab=vss}
N 3030 540 3030 600 {lab=vb_ncas}
N 3030 800 3030 860 {lab=f2}
N 3220 630 3220 730 {lab=z2b}
N 3220 730 3220 770 {lab=z2b}
N 3220 600 3250 600 {lab=vss}
N 3250 600 3250 1100 {lab=vss}
N 3180 540 3180 600 {lab=vb_ncas}
N 3180 800 3180 860 {lab=f2}
N 3030 540 3180 540 {lab=vb_ncas}
N 3030 860 3180 860 {lab=f2}
N 3010 860 3030 860 {lab=f2}
N 3010 500 3010 860 {lab=f2}
N 3010 500 3070 500 {lab=f2}
N 3070 -440 3070 440 {lab=f2}
N 3070 440 3070 500 {lab=f2}
N 3070 500 3070 570 {lab=f2}
N 3220 -410 3220 570 {lab=sum_n}
N 2830 540 3030 540 {lab=vb_ncas}
N 3180 540 3300 540 {lab=vb_ncas}
N 770 -750 770 300 {lab=K}
N 770 300 1020 300 {lab=K}
N 1020 300 1170 300 {lab=K}
N 1170 300 1320 300 {lab=K}
N 1320 300 1870 300 {lab=K}
N 1870 300 2030 300 {lab=K}
N 1020 300 1020 370 {lab=K}
N 1020 400 1040 400 {lab=K}
N 1040 370 1040 400 {lab=K}
N 1020 370 1040 370 {lab=K}
N 980 0 980 400 {lab=inp}
N 1020 430 1020 480 {lab=pd}
N 1170 300 1170 370 {lab=K}
N 1170 400 1190 400 {lab=K}
N 1190 370 1190 400 {lab=K}
N 1170 370 1190 370 {lab=K}
N 1130 100 1130 400 {lab=inn}
N 1170 430 1170 480 {lab=pd}
N 1020 480 1120 480 {lab=pd}
N 1120 480 1150 480 {lab=pd}
N 1150 480 1170 480 {lab=pd}
N 1120 480 1120 560 {lab=pd}
N 1120 560 1120 590 {lab=pd}
N 1080 560 1080 620 {lab=pd}
N 1080 560 1120 560 {lab=pd}
N 1120 620 1140 620 {lab=vss}
N 1140 620 1140 650 {lab=vss}
N 1120 650 1140 650 {lab=vss}
N 1120 650 1120 1100 {lab=vss}
N 1320 300 1320 370 {lab=K}
N 1320 400 1340 400 {lab=K}
N 1340 370 1340 400 {lab=K}
N 1320 370 1340 370 {lab=K}
N 1280 400 1280 460 {lab=B}
N 1280 460 1320 460 {lab=B}
N 1320 430 1320 460 {lab=B}
N 1320 460 1320 630 {lab=B}
N 1320 630 1320 660 {lab=B}
N 1320 660 1520 660 {lab=B}
N 1460 500 1480 500 {lab=G}
N 1460 440 1460 500 {lab=G}
N 1460 440 1520 440 {lab=G}
N 1520 530 1520 660 {lab=B}
N 1520 660 1520 720 {lab=B}
N 1520 500 1540 500 {lab=vss}
N 1540 500 1540 550 {lab=vss}
N 1520 750 1540 750 {lab=vss}
N 1540 750 1540 780 {lab=vss}
N 1520 780 1540 780 {lab=vss}
N 1520 780 1520 1100 {lab=vss}
N 1440 750 1480 750 {lab=nb}
N 2030 300 2030 500 {lab=K}
N 2070 500 2090 500 {lab=vss}
N 2090 500 2090 550 {lab=vss}
N 370 -750 370 200 {lab=D}
N 370 200 1850 200 {lab=D}
N 1850 200 2070 200 {lab=D}
N 2070 200 2070 420 {lab=D}
N 2070 420 2070 470 {lab=D}
N 2070 530 2070 640 {lab=kfvf}
N 2070 640 2070 730 {lab=kfvf}
N 2070 760 2090 760 {lab=vss}
N 2090 760 2090 790 {lab=vss}
N 2070 790 2090 790 {lab=vss}
N 2070 790 2070 1100 {lab=vss}
N 1990 760 2030 760 {lab=D}
N 1990 420 1990 760 {lab=D}
N 1990 420 2070 420 {lab=D}
N 2070 420 2250 420 {lab=D}
N 2250 420 2250 490 {lab=D}
N 2210 520 2230 520 {lab=vss}
N 2250 550 2250 590 {lab=dz}
N 2250 590 2250 630 {lab=dz}
N 2250 690 2250 720 {lab=vss}
N 1860 640 1930 640 {lab=kfvf}
N 1930 640 2070 640 {lab=kfvf}
N 1860 640 1860 820 {lab=kfvf}
N 1680 820 1860 820 {lab=kfvf}
N 1680 820 1680 850 {lab=kfvf}
N 1680 910 1680 980 {lab=kk}
N 1640 880 1660 880 {lab=vss}
N 1860 820 1860 850 {lab=kfvf}
N 1860 910 1860 980 {lab=kk}
N -20 980 80 980 {lab=kk}
N 80 980 180 980 {lab=kk}
N 180 980 280 980 {lab=kk}
N 280 980 380 980 {lab=kk}
N 380 980 480 980 {lab=kk}
N 480 980 580 980 {lab=kk}
N 580 980 680 980 {lab=kk}
N 680 980 1620 980 {lab=kk}
N 1620 980 1680 980 {lab=kk}
N 1680 980 1860 980 {lab=kk}
N -600 -900 370 -900 {lab=vdd}
N 370 -900 570 -900 {lab=vdd}
N 570 -900 770 -900 {lab=vdd}
N 770 -900 1020 -900 {lab=vdd}
N 1020 -900 1050 -900 {lab=vdd}
N 1050 -900 1170 -900 {lab=vdd}
N 1170 -900 1200 -900 {lab=vdd}
N 1200 -900 1320 -900 {lab=vdd}
N 1320 -900 1350 -900 {lab=vdd}
N 1350 -900 1720 -900 {lab=vdd}
N 1720 -900 1750 -900 {lab=vdd}
N 1750 -900 1870 -900 {lab=vdd}
N 1870 -900 1900 -900 {lab=vdd}
N 1900 -900 2020 -900 {lab=vdd}
N 2020 -900 2050 -900 {lab=vdd}
N 2050 -900 2100 -900 {lab=vdd}
N -600 1100 20 1100 {lab=vss}
N 20 1100 120 1100 {lab=vss}
N 120 1100 220 1100 {lab=vss}
N 220 1100 320 1100 {lab=vss}
N 320 1100 420 1100 {lab=vss}
N 420 1100 520 1100 {lab=vss}
N 520 1100 620 1100 {lab=vss}
N 620 1100 720 1100 {lab=vss}
N 720 1100 1120 1100 {lab=vss}
N 1120 1100 1520 1100 {lab=vss}
N 1520 1100 2070 1100 {lab=vss}
N 2070 1100 2720 1100 {lab=vss}
N 2720 1100 2750 1100 {lab=vss}
N 2750 1100 2870 1100 {lab=vss}
N 2870 1100 2900 1100 {lab=vss}
N 2900 1100 3070 1100 {lab=vss}
N 3070 1100 3100 1100 {lab=vss}
N 3100 1100 3220 1100 {lab=vss}
N 3220 1100 3250 1100 {lab=vss}
N 3250 1100 3300 1100 {lab=vss}
N -300 1300 20 1300 {lab=vdd}
N 20 1300 320 1300 {lab=vdd}
N 320 1300 670 1300 {lab=vdd}
N 670 1300 970 1300 {lab=vdd}
N 970 1300 1000 1300 {lab=vdd}
N -300 2000 320 2000 {lab=vss}
N 320 2000 670 2000 {lab=vss}
N 670 2000 970 2000 {lab=vss}
N 970 2000 1000 2000 {lab=vss}
N 20 1400 40 1400 {lab=vdd}
N 40 1370 40 1400 {lab=vdd}
N 20 1370 40 1370 {lab=vdd}
N 20 1300 20 1370 {lab=vdd}
N 20 1430 20 1470 {lab=ib_buf}
N -20 1400 -20 1470 {lab=ib_buf}
N -600 1470 -20 1470 {lab=ib_buf}
N -20 1470 20 1470 {lab=ib_buf}
N 20 1470 280 1470 {lab=ib_buf}
N 280 1470 630 1470 {lab=ib_buf}
N 320 1400 340 1400 {lab=vdd}
N 340 1370 340 1400 {lab=vdd}
N 320 1370 340 1370 {lab=vdd}
N 320 1300 320 1370 {lab=vdd}
N 280 1400 280 1470 {lab=ib_buf}
N 320 1430 320 1530 {lab=nbc}
N 320 1530 320 1560 {lab=nbc}
N 320 1560 320 1590 {lab=nbc}
N 280 1560 280 1620 {lab=nbc}
N 280 1560 320 1560 {lab=nbc}
N 320 1620 340 1620 {lab=vss}
N 340 1620 340 1670 {lab=vss}
N 320 1820 340 1820 {lab=vss}
N 340 1820 340 1850 {lab=vss}
N 320 1850 340 1850 {lab=vss}
N 320 1850 320 2000 {lab=vss}
N 320 1650 320 1720 {lab=nb}
N 320 1720 320 1790 {lab=nb}
N 280 1720 280 1820 {lab=nb}
N 280 1720 320 1720 {lab=nb}
N 670 1400 690 1400 {lab=vdd}
N 690 1370 690 1400 {lab=vdd}
N 670 1370 690 1370 {lab=vdd}
N 670 1300 670 1370 {lab=vdd}
N 630 1400 630 1470 {lab=ib_buf}
N 670 1820 690 1820 {lab=vss}
N 690 1820 690 1850 {lab=vss}
N 670 1850 690 1850 {lab=vss}
N 670 1850 670 2000 {lab=vss}
N 670 1430 670 1660 {lab=vb_ncas}
N 670 1660 670 1760 {lab=vb_ncas}
N 670 1760 670 1790 {lab=vb_ncas}
N 630 1760 630 1820 {lab=vb_ncas}
N 630 1760 670 1760 {lab=vb_ncas}
N 670 1660 760 1660 {lab=vb_ncas}
N 970 1400 990 1400 {lab=vdd}
N 990 1370 990 1400 {lab=vdd}
N 970 1370 990 1370 {lab=vdd}
N 970 1300 970 1370 {lab=vdd}
N 930 1400 930 1460 {lab=vb_pcas}
N 930 1460 970 1460 {lab=vb_pcas}
N 970 1820 990 1820 {lab=vss}
N 990 1820 990 1850 {lab=vss}
N 970 1850 990 1850 {lab=vss}
N 970 1850 970 2000 {lab=vss}
N 970 1430 970 1460 {lab=vb_pcas}
N 970 1460 970 1620 {lab=vb_pcas}
N 970 1620 970 1790 {lab=vb_pcas}
N 900 1820 930 1820 {lab=nb}
N 970 1620 1060 1620 {lab=vb_pcas}
N 160 1720 280 1720 {lab=nb}
C {iopin.sym} -600 -900 0 1 {name=p1 lab=vdd}
C {iopin.sym} -600 1100 0 1 {name=p2 lab=vss}
C {iopin.sym} -600 0 0 1 {name=p3 lab=inp}
C {iopin.sym} -600 100 0 1 {name=p4 lab=inn}
C {opin.sym} 3750 -380 0 0 {name=p5 lab=sum_p}
C {opin.sym} 3750 -410 0 0 {name=p6 lab=sum_n}
C {ipin.sym} -600 1470 0 0 {name=p7 lab=ib_buf}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 -780 0 0 {name=MPL L=4 W=96 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 -780 0 0 {name=MPQ L=4 W=45.24 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -780 0 0 {name=MPT L=4 W=120 nf=15 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 400 0 0 {name=CINP model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -140 400 0 0 {name=CINN model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=M3A L=12 W=14.1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 900 0 0 {name=M3B L=12 W=14.1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 900 0 0 {name=M3C L=12 W=14.1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 900 0 0 {name=M3D L=12 W=14.1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 900 0 0 {name=M4A L=12 W=14.1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 900 0 0 {name=M4B L=12 W=14.1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 900 0 0 {name=M4C L=12 W=14.1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 900 0 0 {name=M4D L=12 W=14.1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -250 0 0 {name=MN1 L=1 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -250 0 0 {name=MN2 L=1 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -780 0 0 {name=MP1A L=2 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -640 0 0 {name=MP1AC L=1 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1150 -780 0 0 {name=MP1B L=2 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1150 -640 0 0 {name=MP1BC L=1 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -780 0 0 {name=MP1C L=2 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -640 0 0 {name=MP1CC L=1 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -780 0 0 {name=MP2A L=2 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -640 0 0 {name=MP2AC L=1 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1850 -780 0 0 {name=MP2B L=2 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1850 -640 0 0 {name=MP2BC L=1 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -780 0 0 {name=MP2C L=2 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -640 0 0 {name=MP2CC L=1 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 600 0 0 {name=MF1AC L=1 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 800 0 0 {name=MF1A L=4 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2850 600 0 0 {name=MF1BC L=1 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2850 800 0 0 {name=MF1B L=4 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3050 600 0 0 {name=MF2AC L=1 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3050 800 0 0 {name=MF2A L=4 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 600 0 0 {name=MF2BC L=1 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 800 0 0 {name=MF2B L=4 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 400 0 0 {name=M1 L=4 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1150 400 0 0 {name=M2 L=4 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 620 0 0 {name=MNPD L=4 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 400 0 0 {name=MR1 L=4 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 500 0 0 {name=MNR L=1 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 750 0 0 {name=MNS L=8 W=22 nf=11 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2050 500 0 0 {name=MLA L=1 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2050 760 0 0 {name=MLB L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_0p35.sym} 2250 520 0 0 {name=RZ L=23 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 660 0 0 {name=CZ model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 880 0 0 {name=RLAG L=64.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 880 0 0 {name=CLAG model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1400 0 0 {name=MPREF L=4 W=40 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1400 0 0 {name=MPN L=4 W=40 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1620 0 0 {name=MNBC L=8 W=10 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1820 0 0 {name=MNB L=8 W=10 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 1400 0 0 {name=MPNC L=4 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 1820 0 0 {name=MNCB L=8 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 1400 0 0 {name=MPCB L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 950 1820 0 0 {name=MNPC L=8 W=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 -720 0 0 {name=l1 lab=ib_buf}
C {lab_pin.sym} -400 430 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -140 430 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 1040 -200 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 1740 -200 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 1280 -580 0 1 {name=l6 lab=vb_pcas}
C {lab_pin.sym} 1980 -580 0 1 {name=l7 lab=vb_pcas}
C {lab_pin.sym} 3300 540 0 1 {name=l8 lab=vb_ncas}
C {lab_pin.sym} 1540 550 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 1440 750 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 2090 550 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 2210 520 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 2250 720 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1640 880 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -300 1300 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} -300 2000 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 340 1670 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 760 1660 0 1 {name=l18 lab=vb_ncas}
C {lab_pin.sym} 900 1820 0 0 {name=l19 lab=nb}
C {lab_pin.sym} 1060 1620 0 1 {name=l20 lab=vb_pcas}
C {lab_pin.sym} 160 1720 0 0 {name=l21 lab=nb}
C {lab_wire.sym} 1320 630 0 0 {name=l22 sig_type=std_logic lab=B}
C {lab_wire.sym} 1850 200 0 0 {name=l23 sig_type=std_logic lab=D}
C {lab_wire.sym} 1540 -180 0 0 {name=l24 sig_type=std_logic lab=G}
C {lab_wire.sym} 1870 300 0 0 {name=l25 sig_type=std_logic lab=K}
C {lab_wire.sym} 960 -720 0 0 {name=l26 sig_type=std_logic lab=d1}
C {lab_wire.sym} 1660 -720 0 0 {name=l27 sig_type=std_logic lab=d2}
C {lab_wire.sym} 2250 590 0 0 {name=l28 sig_type=std_logic lab=dz}
C {lab_wire.sym} 1490 -470 0 0 {name=l29 sig_type=std_logic lab=f1}
C {lab_wire.sym} 3070 440 0 0 {name=l30 sig_type=std_logic lab=f2}
C {lab_wire.sym} 1930 640 0 0 {name=l31 sig_type=std_logic lab=kfvf}
C {lab_wire.sym} 1620 980 0 0 {name=l32 sig_type=std_logic lab=kk}
C {lab_wire.sym} 320 1530 0 0 {name=l33 sig_type=std_logic lab=nbc}
C {lab_wire.sym} 1150 480 0 0 {name=l34 sig_type=std_logic lab=pd}
C {lab_wire.sym} 1020 -700 0 0 {name=l35 sig_type=std_logic lab=x1a}
C {lab_wire.sym} 1170 -700 0 0 {name=l36 sig_type=std_logic lab=x1b}
C {lab_wire.sym} 1320 -700 0 0 {name=l37 sig_type=std_logic lab=x1c}
C {lab_wire.sym} 1720 -700 0 0 {name=l38 sig_type=std_logic lab=x2a}
C {lab_wire.sym} 1870 -700 0 0 {name=l39 sig_type=std_logic lab=x2b}
C {lab_wire.sym} 2020 -700 0 0 {name=l40 sig_type=std_logic lab=x2c}
C {lab_wire.sym} 2720 730 0 0 {name=l41 sig_type=std_logic lab=z1a}
C {lab_wire.sym} 2870 730 0 0 {name=l42 sig_type=std_logic lab=z1b}
C {lab_wire.sym} 3070 730 0 0 {name=l43 sig_type=std_logic lab=z2a}
C {lab_wire.sym} 3220 730 0 0 {name=l44 sig_type=std_logic lab=z2b}
T {Common-mode separation buffer} -600 -1150 0 0 0.6 0.6 {}
T {MPL: 12 uA, the gm of MLA at this current sets the kk pole} -560 -875 0 0 0.2 0.2 {}
T {MPQ: Iq, 5.8 uA through MNR, copied by MN1 and MN2;} -560 -850 0 0 0.2 0.2 {}
T {45.24 wide, because Iq follows the MPQ to MNS ratio sevenfold} -560 -825 0 0 0.2 0.2 {}
T {MPT: tail 15 uA, pair 2 x 5 uA and MR1 5 uA} -560 -800 0 0 0.2 0.2 {}
T {CINP, CINN: 0.29 pF MIM floor} -560 500 0 0 0.2 0.2 {}
T {on the input capacitance} -560 525 0 0 0.2 0.2 {}
T {M3A to M3D, M4A to M4D: four 169 um2 units a side, long at the W/L of 9.4/8,} -20 1010 0 0 0.2 0.2 {}
T {so gm/ID stays and the split error falls as 1/L, sigma(dgm/gm) near 0.2 % at 16 uA} -20 1035 0 0 0.2 0.2 {}
T {MN1, MN2: gm/ID near 20} 1130 -300 0 0 0.2 0.2 {}
T {at 5 to 6.5 uA for the input pole} 1130 -275 0 0 0.2 0.2 {}
T {MP1A to MP2C: 24/2 at 6 uA, low Vsg leaves MN1 its Vds} 1000 -1000 0 0 0.2 0.2 {}
T {MP1AC to MP2CC: 24/1 cascodes} 1000 -975 0 0 0.2 0.2 {}
T {MF1A to MF2B: 12/4 at 6 uA, long for matching} 2700 1010 0 0 0.2 0.2 {}
T {MF1AC to MF2BC: 12/1 cascodes} 2700 1035 0 0 0.2 0.2 {}
T {M1, M2, MR1: 10/4 at 5 uA, long so that} 860 240 0 0 0.2 0.2 {}
T {Vsg sets the pins 0.11 V lower for MPQ at fs, wells on K} 860 265 0 0 0.2 0.2 {}
T {MNPD: holds the pair drains near B,} 1140 700 0 0 0.2 0.2 {}
T {so M1 and MR1 see one Vds} 1140 725 0 0 0.2 0.2 {}
T {MNR: copy of MN1} 1610 490 0 0 0.2 0.2 {}
T {MNS: MPQ plus the 5 uA of MR1} 1610 760 0 0 0.2 0.2 {}
T {MLA: FVF follower, wide for a small Vgs, which lowers K} 2090 840 0 0 0.2 0.2 {}
T {MLB: FVF shunt, regular vt lifts D so MLA stays saturated} 2090 865 0 0 0.2 0.2 {}
T {RZ: about 21 kOhm, keeps the pole of D} 2370 500 0 0 0.2 0.2 {}
T {with its parasitics above the local crossover} 2370 525 0 0 0.2 0.2 {}
T {CZ: 3 pF MIM, dominant pole of the local loop,} 2370 640 0 0 0.2 0.2 {}
T {zero with RZ near 2.5 MHz} 2370 665 0 0 0.2 0.2 {}
T {RLAG: about 60 kOhm, lag pole near 0.5 MHz with CLAG and the sink gates} 1640 1010 0 0 0.2 0.2 {}
T {CLAG: 1.7 pF MIM against 3.4 pF of sink gates,} 1640 1035 0 0 0.2 0.2 {}
T {divides the loop gain by 3 above 1.5 MHz} 1640 1060 0 0 0.2 0.2 {}
T {Bias from ib_buf} -600 1220 0 0 0.4 0.4 {}
T {MPREF: reference diode, one 8/4 finger} 40 1520 0 0 0.2 0.2 {}
T {per uA, area for Iq matching} 40 1545 0 0 0.2 0.2 {}
T {MPN: 5 uA into the diodes} 340 1345 0 0 0.2 0.2 {}
T {MNBC: lifts the MPN drain near the} 420 1600 0 0 0.2 0.2 {}
T {MPREF drain, so the copy is exact} 420 1625 0 0 0.2 0.2 {}
T {MNB: nmos bias diode, one 2/8 finger} 340 1880 0 0 0.2 0.2 {}
T {per uA, area for Iq matching} 340 1905 0 0 0.2 0.2 {}
T {MPNC: 2 uA into MNCB} 690 1345 0 0 0.2 0.2 {}
T {MNCB: long diode, cascode} 690 1880 0 0 0.2 0.2 {}
T {gate near 0.75 V} 690 1905 0 0 0.2 0.2 {}
T {MPCB: low W/L keeps the} 990 1320 0 0 0.2 0.2 {}
T {mirror pmos saturated} 990 1345 0 0 0.2 0.2 {}
T {MNPC: 2 uA into MPCB} 990 1880 0 0 0.2 0.2 {}
