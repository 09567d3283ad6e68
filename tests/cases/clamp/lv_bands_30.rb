# encoding: utf-8
load File.join(File.dirname(__FILE__), "variant.rb")

# a wider cell with longer and fewer fingers in each band
ClampVariant.draw("bovra_clamp_lv", width: 30.0, core: { finger_w: 13.0, fingers: 24 })
