.include core_drive.inc

* clock input of the counter, estimated from its gate area
cpclk pclk 0 25f
