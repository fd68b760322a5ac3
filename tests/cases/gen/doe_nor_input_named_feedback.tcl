# input D renamed to the feedback inverter's output
family doe_nor
remove_ports {D}
add_ports {feedback {class input use signal}}
changes {MD gate feedback}
refused {port feedback is a data input; the domino placer draws feedback as a net of its own}
