#pragma once

#include <string>
#include <vector>

namespace culvert {

// Each takes the words after its command's name; an Error stops the run with its message.
void characterize_command(const std::vector<std::string>& words);
void verilog_command(const std::vector<std::string>& words);
void datasheet_command(const std::vector<std::string>& words);

}  // namespace culvert
