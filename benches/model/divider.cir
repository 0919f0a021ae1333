* Divider from a quiet 1.8 V output
vsense sense 0 dc 1.8 ac 1
xdivider sense fb 0 divider
