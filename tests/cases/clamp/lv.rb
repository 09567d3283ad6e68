# encoding: utf-8
load File.join(File.dirname(__FILE__), "variant.rb")

# as drawn: two bands
ClampVariant.draw("bovra_clamp_lv")
