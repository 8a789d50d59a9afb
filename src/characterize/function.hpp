#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

namespace culvert {

// A boolean expression over input pins: names, 0, 1, !, &, ^, | and parentheses.
class Expression {
public:
    Expression() = default;
    static Expression parse(const std::string& text, const std::string& where);

    bool value(const std::map<std::string, bool>& inputs) const;
    std::vector<std::string> names() const;  // in order of first use
    std::string liberty() const;             // "(!S&A0)|(S&A1)"
    std::string verilog() const;             // "(~S&A0)|(S&A1)"
    bool empty() const { return !root_; }

    struct Node;

private:
    std::shared_ptr<const Node> root_;
};

// One output of a cell: its function and, for a three-state output, the condition that turns it off.
struct OutputFunction {
    std::string pin;
    Expression function;
    Expression three_state;  // empty for an output that is always driven
    int line = 0;
};

// The function file of a cell (cells/NAME/NAME.function), written apart from its schematic and layout.
struct CellFunction {
    std::string cell;
    std::string source;
    std::vector<std::string> inputs;  // in the order the schematic gives them
    std::vector<OutputFunction> outputs;

    const OutputFunction& output(const std::string& pin) const;
};

// Reads "PIN = EXPRESSION" and "PIN.three_state = EXPRESSION" lines; # starts a comment.
// Inputs are every name that an expression uses, ordered as in the ports list given.
CellFunction parse_function(const std::string& text, const std::string& source_name, const std::string& cell,
                            const std::vector<std::string>& ports);
CellFunction read_function(const std::string& path, const std::string& cell, const std::vector<std::string>& ports);

// SIDE STATES
enum class ArcKind { Combinational, ThreeStateEnable, ThreeStateDisable };

// One input state of a timing arc: the values of every other input, and how the output moves.
// A data arc is positive where the output follows the related pin. An enable or disable arc is
// positive where the pin's rising edge turns the driver on or off, and level is the output's level
// while driven, so level 1 gives the rise tables and level 0 the fall tables.
struct SideState {
    std::map<std::string, bool> inputs;  // every input but the related pin
    bool positive = true;
    bool level = true;
    std::string when() const;  // "A0&!A1"; "" with no other inputs
};

// The side states of one related pin and output in which the output depends on the pin, by kind and sense.
struct ArcStates {
    std::string pin;
    std::string output;
    ArcKind kind = ArcKind::Combinational;
    bool positive = true;
    std::vector<SideState> states;
};

// For a driven output, every state in which it follows the pin, split by sense. For a three-state output,
// data arcs run with the driver on, and the enable and disable arcs come from pins of the off condition,
// in the states where the pin turns the driver on or off.
std::vector<ArcStates> side_states(const CellFunction& function);

// Every assignment of the cell's inputs, first input as the highest bit.
std::vector<std::map<std::string, bool>> input_states(const CellFunction& function);

}  // namespace culvert
