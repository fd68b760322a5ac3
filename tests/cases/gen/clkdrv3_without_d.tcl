# the data port taken away
family clkdrv3
remove_ports {D}
refused {the driver placer draws port D, which the topology lacks}
