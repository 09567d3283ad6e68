# encoding: utf-8
# Runs the clamp generator's strap placement and checks on hand-set state.
# $cases names a JSON list of cases: params for the generator, instance
# variables to set, and a method with its arguments. Strings that begin with
# a colon become symbols, as do all hash keys. Each case's result, the strap
# it leaves or the message it raises, goes to $out in JSON.
require "json"
load File.expand_path("../../../layout/clamp.rb", File.dirname(__FILE__))

def ruby_value(value)
  case value
  when Hash then value.map { |key, item| [key.to_sym, ruby_value(item)] }.to_h
  when Array then value.map { |item| ruby_value(item) }
  when String then value.start_with?(":") ? value[1..].to_sym : value
  else value
  end
end

raise "no cases given (-rd cases=...)" unless $cases
raise "no out path given (-rd out=...)" unless $out
results = JSON.parse(File.read($cases)).map do |item|
  generator = BovraClamp::Generator.new(ruby_value(item.fetch("params")))
  ruby_value(item.fetch("set", {})).each { |name, value| generator.instance_variable_set("@#{name}", value) }
  method, *arguments = item.fetch("call")
  begin
    generator.public_send(method, *arguments)
    { "name" => item.fetch("name"), "strap" => generator.instance_variable_get(:@strap) }
  rescue RuntimeError => error
    { "name" => item.fetch("name"), "error" => error.message }
  end
end
File.write($out, JSON.pretty_generate(results))
