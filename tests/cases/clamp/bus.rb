# encoding: utf-8
load File.join(File.dirname(__FILE__), "variant.rb")

# as drawn: two blocks of 30 fingers
ClampVariant.draw("bovra_clamp_bus")
