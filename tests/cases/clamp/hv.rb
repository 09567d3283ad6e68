# encoding: utf-8
load File.join(File.dirname(__FILE__), "variant.rb")

# as drawn: one block of 40 fingers, gate bar on top
ClampVariant.draw("bovra_clamp_hv")
