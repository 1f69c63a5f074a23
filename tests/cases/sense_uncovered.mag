magic
tech sky130A
timestamp 1797793677
<< checkpaint >>
rect -630 1155 2630 1630
rect -630 -155 2830 1155
rect -630 -630 2630 -155
<< metal2 >>
rect 0 655 2000 1000
rect 0 595 1820 655
rect 1880 595 2000 655
rect 0 405 2000 595
rect 0 345 1820 405
rect 1880 345 2000 405
rect 0 0 2000 345
<< via2 >>
rect 1820 595 1880 655
rect 1820 345 1880 405
<< metal3 >>
rect 1800 655 1900 675
rect 1800 595 1820 655
rect 1880 595 1900 655
rect 1800 575 1900 595
rect 1800 405 1900 425
rect 1800 345 1820 405
rect 1880 345 1900 405
rect 1800 325 1900 345
<< via3 >>
rect 1820 595 1880 655
rect 1820 345 1880 405
<< metal4 >>
rect 1800 655 1900 675
rect 1800 650 1820 655
rect 200 600 1820 650
rect 1800 595 1820 600
rect 1880 595 1900 655
rect 1800 575 1900 595
rect 200 475 2200 525
rect 1800 405 1900 425
rect 1800 400 1820 405
rect 200 350 1820 400
rect 1800 345 1820 350
rect 1880 345 1900 405
rect 1800 325 1900 345
<< labels >>
rlabel metal2 0 0 50 50 0 VSS
port 1 nsew
rlabel metal4 200 475 250 525 0 SUMP
port 2 nsew
<< end >>
