"""Cell layout: the kit, devices, the channel router, frames and LEF."""
