Tap strips beside the device rows
=================================

The first strongarm drawing failed difftap.3 (0.27 um) in KLayout and Magic where the p-tap under the NMOS rail met the 2 um NMOS devices and the n-tap under the PMOS rail met the tallest PMOS devices. The rails sat 0.16 um past the tallest diffusion, which left 0.24 um from diffusion to tap. Both rails now sit 0.26 um past it, which leaves 0.34 um.
