magic
tech sky130A
timestamp 1797815070
<< checkpaint >>
rect -630 -630 2630 1630
<< locali >>
rect 1475 517 1525 525
rect 1475 483 1483 517
rect 1517 483 1525 517
rect 1475 475 1525 483
<< viali >>
rect 1483 483 1517 517
<< metal1 >>
rect 0 550 2000 1000
rect 0 450 1450 550
rect 1470 517 1530 530
rect 1470 483 1483 517
rect 1517 483 1530 517
rect 1470 470 1530 483
rect 1550 450 2000 550
rect 0 0 2000 450
<< via1 >>
rect 1485 485 1515 515
<< metal2 >>
rect 1470 520 1530 530
rect 1470 480 1480 520
rect 1520 480 1530 520
rect 1470 470 1530 480
<< via2 >>
rect 1480 515 1520 520
rect 1480 485 1485 515
rect 1485 485 1515 515
rect 1515 485 1520 515
rect 1480 480 1520 485
<< metal3 >>
rect 1460 520 1540 540
rect 1460 480 1480 520
rect 1520 480 1540 520
rect 1460 460 1540 480
<< via3 >>
rect 1480 480 1520 520
<< metal4 >>
rect 1460 520 1540 540
rect 200 480 1480 520
rect 1520 480 1540 520
rect 1460 460 1540 480
<< labels >>
rlabel metal1 0 0 50 50 0 VSS
port 1 nsew
rlabel metal4 200 480 250 520 0 SUMP
port 2 nsew
<< end >>
