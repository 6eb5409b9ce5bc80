magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect -140 1687 2940 1740
rect -140 1653 -87 1687
rect 1400 1653 1440 1687
rect 2887 1653 2940 1687
rect -140 1619 2940 1653
rect -140 -19 -87 1619
rect -53 1600 2853 1619
rect -53 0 0 1600
rect 2800 0 2853 1600
rect -53 -19 2853 0
rect 2887 -19 2940 1619
rect -140 -53 2940 -19
rect -140 -87 -87 -53
rect 2887 -87 2940 -53
rect -140 -140 2940 -87
<< psubdiffcont >>
rect -87 1653 1400 1687
rect 1440 1653 2887 1687
rect -87 -19 -53 1619
rect 2853 -19 2887 1619
rect -87 -87 2887 -53
<< locali >>
rect -140 1687 1400 1740
rect -140 1653 -87 1687
rect -140 1619 1400 1653
rect -140 -19 -87 1619
rect -53 1600 1400 1619
rect 1440 1687 2940 1740
rect 2887 1653 2940 1687
rect 1440 1619 2940 1653
rect 1440 1600 2853 1619
rect -53 0 0 1600
rect 2800 0 2853 1600
rect -53 -19 2853 0
rect 2887 -19 2940 1619
rect -140 -53 2940 -19
rect -140 -87 -87 -53
rect 2887 -87 2940 -53
rect -140 -140 2940 -87
<< viali >>
rect -87 1653 1400 1687
rect -87 -15 -53 1615
rect 1440 1653 2887 1687
rect 2853 -15 2887 1615
rect -87 -87 2887 -53
<< metal1 >>
rect -140 1687 2940 1740
rect -140 1653 -87 1687
rect 1400 1653 1440 1687
rect 2887 1653 2940 1687
rect -140 1615 2940 1653
rect -140 -15 -87 1615
rect -53 1600 2853 1615
rect -53 0 0 1600
rect 2800 0 2853 1600
rect -53 -15 2853 0
rect 2887 -15 2940 1615
rect -140 -53 2940 -15
rect -140 -87 -87 -53
rect 2887 -87 2940 -53
rect -140 -140 2940 -87
<< labels >>
flabel metal1 -140 -140 2940 0 0 FreeSans 1 0 0 0 b
port 1 nsew
<< end >>
